# Pair mismatch: the table mismatch.csv (part of lumtas::mismatch)

package require Tcl 8.6
package require lumtas::files
package require lumtas::mismatch::stats
package provide lumtas::mismatch::table 0.1

namespace eval lumtas::mismatch {
    variable columns {kind device L_um W_um samples id_A gm_id_perV sigma_dvt_V sigma_dbeta
        rho A_VT_Vum A_beta_um dev_dvt dev_dbeta}
    # plain decimal numbers only (no nan, no inf)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc lumtas::mismatch::Number {word path line what} {
    variable number
    if {![regexp $number $word] || [scan $word %g value] != 1 || !(abs($value) < Inf)} {
        error "$path:$line: $what is not a number: '$word'"
    }
    return $value
}

# Writing

proc lumtas::mismatch::write_table {path rows fits stamp} {
    variable columns
    set lines {}
    foreach line $stamp {
        lappend lines "# $line"
    }
    lappend lines [join $columns ,]
    foreach row $rows {
        set values [dict create kind size device [dict get $row device] \
            L_um [format %.6g [expr {[dict get $row L] * 1e6}]] \
            W_um [format %.6g [expr {[dict get $row W] * 1e6}]] \
            samples [dict get $row samples] \
            id_A [format %.6g [dict get $row id]] \
            gm_id_perV [format %.6g [dict get $row gm_id]] \
            sigma_dvt_V [format %.6g [dict get $row sigma_dvt]] \
            sigma_dbeta [format %.6g [dict get $row sigma_dbeta]] \
            rho [format %.4f [dict get $row rho]]]
        lappend lines [Line $values]
    }
    dict for {device groups} $fits {
        dict for {group f} $groups {
            set L all
            if {$group ne "all"} {
                set L [format %.6g [expr {$group * 1e6}]]
            }
            set values [dict create kind fit device $device L_um $L \
                samples [dict get $f samples] \
                rho [format %.4f [dict get $f rho]] \
                A_VT_Vum [format %.6g [expr {[dict get $f A_VT] * 1e6}]] \
                A_beta_um [format %.6g [expr {[dict get $f A_beta] * 1e6}]] \
                dev_dvt [format %.4g [dict get $f dev_dvt]] \
                dev_dbeta [format %.4g [dict get $f dev_dbeta]]]
            lappend lines [Line $values]
        }
    }
    file mkdir [file dirname $path]
    write_file $path [join $lines \n]\n
}

proc lumtas::mismatch::Line {values} {
    variable columns
    set cells {}
    foreach column $columns {
        # An if, not expr's ?:, because ?: would turn "-1.0000" into -1.0.
        if {[dict exists $values $column]} {
            lappend cells [dict get $values $column]
        } else {
            lappend cells ""
        }
    }
    join $cells ,
}

# Reading

proc lumtas::mismatch::read_table {path} {
    variable columns
    variable devices
    set text [read_file $path]
    set header ""
    set sizes {}
    set fits {}
    set number 0
    foreach line [split [string map {\r\n \n} $text] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line ,]
        if {$header eq ""} {
            set header $cells
            foreach column $columns {
                if {$column ni $header} {
                    error "$path:$number: no column '$column' in the header"
                }
            }
            foreach column $header {
                if {$column ni $columns} {
                    error "$path:$number: unknown column '$column' in the header"
                }
            }
            if {[llength $header] != [llength $columns]} {
                error "$path:$number: [llength $header] columns in the header, [llength $columns] expected"
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "$path:$number: [llength $cells] cells, [llength $header] columns"
        }
        set row {}
        foreach column $header cell $cells {
            dict set row $column [string trim $cell]
        }
        set rho [Number [dict get $row rho] $path $number rho]
        if {$rho < -1 || $rho > 1} {
            error "$path:$number: rho is [dict get $row rho]: a correlation, -1 to 1"
        }
        set device [dict get $row device]
        if {![dict exists $devices $device]} {
            error "$path:$number: unknown device '$device'"
        }
        switch -- [dict get $row kind] {
            size {
                set r [dict create kind size device $device line $number]
                foreach {column key scale} {L_um L 1e-6 W_um W 1e-6 id_A id 1 gm_id_perV gm_id 1
                        sigma_dvt_V sigma_dvt 1 sigma_dbeta sigma_dbeta 1} {
                    dict set r $key [expr {[Positive $row $column $path $number] * $scale}]
                }
                dict set r samples [Count $row samples $path $number]
                dict set r rho $rho
                lappend sizes $r
            }
            fit {
                set L [dict get $row L_um]
                set group all
                if {$L ne "all"} {
                    set group [format %.6g [expr {[Positive $row L_um $path $number] * 1e-6}]]
                }
                if {[dict exists $fits $device $group]} {
                    error "$path:$number: a second fit row of $device, L $L"
                }
                dict set fits $device $group [dict create line $number rho $rho \
                    samples [Count $row samples $path $number] \
                    A_VT [expr {[Positive $row A_VT_Vum $path $number] * 1e-6}] \
                    A_beta [expr {[Positive $row A_beta_um $path $number] * 1e-6}]]
            }
            default {
                error "$path:$number: unknown kind '[dict get $row kind]' (size or fit)"
            }
        }
    }
    if {$header eq ""} {
        error "$path: no header"
    }
    if {![llength $sizes]} {
        error "$path: no size rows"
    }
    dict create sizes $sizes fits $fits
}

proc lumtas::mismatch::Positive {row column path line} {
    set word [dict get $row $column]
    set value [Number $word $path $line $column]
    if {!($value > 0)} {
        error "$path:$line: $column is $word: it must be positive"
    }
    return $value
}

proc lumtas::mismatch::Count {row column path line} {
    set word [dict get $row $column]
    if {![string is integer -strict $word] || $word < 2} {
        error "$path:$line: $column is '$word': a count of at least 2"
    }
    return $word
}

# Loading refits the size rows and holds each fit row of the file to that refit.
proc lumtas::mismatch::load {path} {
    set table [read_table $path]
    set fits [fit [dict get $table sizes]]
    dict for {device groups} [dict get $table fits] {
        dict for {group row} $groups {
            if {![dict exists $fits $device $group]} {
                error "$path:[dict get $row line]: a fit row of $device, L $group, with no size rows"
            }
            # Tolerances follow the printed digits (6 of A, 4 decimals of rho).
            foreach {key relative absolute} {A_VT 2e-5 0 A_beta 2e-5 0 samples 0 0 rho 0 1.5e-4} {
                set file_value [dict get $row $key]
                set fitted [dict get $fits $device $group $key]
                if {abs($file_value - $fitted) > $relative * abs($fitted) + $absolute} {
                    error "$path:[dict get $row line]: $key of $device, L $group is $file_value, its size rows give $fitted"
                }
            }
        }
    }
    return $fits
}
