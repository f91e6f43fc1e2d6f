# lumtas::encoder against the thermometer table, over every code

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lumtas::encoder

# Code, B7..B0, D11..D0. Written out once, from the 2-bit thermometer (00 000, 01 001, 10 011,
# 11 111) applied to each pair of bits, and not from the module. Rows checked by hand:
#   16 = 00 01 00 00: group 2 alone gives 001, so D6 is the only enable (16 units, 4^2)
#   27 = 00 01 10 11: 000 001 011 111, units 16 + 2 x 4 + 3 = 27
#  128 = 10 00 00 00: 011 000 000 000, D9 and D10, units 2 x 64
#  255: every enable, 3 x (1 + 4 + 16 + 64) = 255 units
set table {
      0 00000000 000000000000
      1 00000001 000000000001
      2 00000010 000000000011
      3 00000011 000000000111
      4 00000100 000000001000
      5 00000101 000000001001
      6 00000110 000000001011
      7 00000111 000000001111
      8 00001000 000000011000
      9 00001001 000000011001
     10 00001010 000000011011
     11 00001011 000000011111
     12 00001100 000000111000
     13 00001101 000000111001
     14 00001110 000000111011
     15 00001111 000000111111
     16 00010000 000001000000
     17 00010001 000001000001
     18 00010010 000001000011
     19 00010011 000001000111
     20 00010100 000001001000
     21 00010101 000001001001
     22 00010110 000001001011
     23 00010111 000001001111
     24 00011000 000001011000
     25 00011001 000001011001
     26 00011010 000001011011
     27 00011011 000001011111
     28 00011100 000001111000
     29 00011101 000001111001
     30 00011110 000001111011
     31 00011111 000001111111
     32 00100000 000011000000
     33 00100001 000011000001
     34 00100010 000011000011
     35 00100011 000011000111
     36 00100100 000011001000
     37 00100101 000011001001
     38 00100110 000011001011
     39 00100111 000011001111
     40 00101000 000011011000
     41 00101001 000011011001
     42 00101010 000011011011
     43 00101011 000011011111
     44 00101100 000011111000
     45 00101101 000011111001
     46 00101110 000011111011
     47 00101111 000011111111
     48 00110000 000111000000
     49 00110001 000111000001
     50 00110010 000111000011
     51 00110011 000111000111
     52 00110100 000111001000
     53 00110101 000111001001
     54 00110110 000111001011
     55 00110111 000111001111
     56 00111000 000111011000
     57 00111001 000111011001
     58 00111010 000111011011
     59 00111011 000111011111
     60 00111100 000111111000
     61 00111101 000111111001
     62 00111110 000111111011
     63 00111111 000111111111
     64 01000000 001000000000
     65 01000001 001000000001
     66 01000010 001000000011
     67 01000011 001000000111
     68 01000100 001000001000
     69 01000101 001000001001
     70 01000110 001000001011
     71 01000111 001000001111
     72 01001000 001000011000
     73 01001001 001000011001
     74 01001010 001000011011
     75 01001011 001000011111
     76 01001100 001000111000
     77 01001101 001000111001
     78 01001110 001000111011
     79 01001111 001000111111
     80 01010000 001001000000
     81 01010001 001001000001
     82 01010010 001001000011
     83 01010011 001001000111
     84 01010100 001001001000
     85 01010101 001001001001
     86 01010110 001001001011
     87 01010111 001001001111
     88 01011000 001001011000
     89 01011001 001001011001
     90 01011010 001001011011
     91 01011011 001001011111
     92 01011100 001001111000
     93 01011101 001001111001
     94 01011110 001001111011
     95 01011111 001001111111
     96 01100000 001011000000
     97 01100001 001011000001
     98 01100010 001011000011
     99 01100011 001011000111
    100 01100100 001011001000
    101 01100101 001011001001
    102 01100110 001011001011
    103 01100111 001011001111
    104 01101000 001011011000
    105 01101001 001011011001
    106 01101010 001011011011
    107 01101011 001011011111
    108 01101100 001011111000
    109 01101101 001011111001
    110 01101110 001011111011
    111 01101111 001011111111
    112 01110000 001111000000
    113 01110001 001111000001
    114 01110010 001111000011
    115 01110011 001111000111
    116 01110100 001111001000
    117 01110101 001111001001
    118 01110110 001111001011
    119 01110111 001111001111
    120 01111000 001111011000
    121 01111001 001111011001
    122 01111010 001111011011
    123 01111011 001111011111
    124 01111100 001111111000
    125 01111101 001111111001
    126 01111110 001111111011
    127 01111111 001111111111
    128 10000000 011000000000
    129 10000001 011000000001
    130 10000010 011000000011
    131 10000011 011000000111
    132 10000100 011000001000
    133 10000101 011000001001
    134 10000110 011000001011
    135 10000111 011000001111
    136 10001000 011000011000
    137 10001001 011000011001
    138 10001010 011000011011
    139 10001011 011000011111
    140 10001100 011000111000
    141 10001101 011000111001
    142 10001110 011000111011
    143 10001111 011000111111
    144 10010000 011001000000
    145 10010001 011001000001
    146 10010010 011001000011
    147 10010011 011001000111
    148 10010100 011001001000
    149 10010101 011001001001
    150 10010110 011001001011
    151 10010111 011001001111
    152 10011000 011001011000
    153 10011001 011001011001
    154 10011010 011001011011
    155 10011011 011001011111
    156 10011100 011001111000
    157 10011101 011001111001
    158 10011110 011001111011
    159 10011111 011001111111
    160 10100000 011011000000
    161 10100001 011011000001
    162 10100010 011011000011
    163 10100011 011011000111
    164 10100100 011011001000
    165 10100101 011011001001
    166 10100110 011011001011
    167 10100111 011011001111
    168 10101000 011011011000
    169 10101001 011011011001
    170 10101010 011011011011
    171 10101011 011011011111
    172 10101100 011011111000
    173 10101101 011011111001
    174 10101110 011011111011
    175 10101111 011011111111
    176 10110000 011111000000
    177 10110001 011111000001
    178 10110010 011111000011
    179 10110011 011111000111
    180 10110100 011111001000
    181 10110101 011111001001
    182 10110110 011111001011
    183 10110111 011111001111
    184 10111000 011111011000
    185 10111001 011111011001
    186 10111010 011111011011
    187 10111011 011111011111
    188 10111100 011111111000
    189 10111101 011111111001
    190 10111110 011111111011
    191 10111111 011111111111
    192 11000000 111000000000
    193 11000001 111000000001
    194 11000010 111000000011
    195 11000011 111000000111
    196 11000100 111000001000
    197 11000101 111000001001
    198 11000110 111000001011
    199 11000111 111000001111
    200 11001000 111000011000
    201 11001001 111000011001
    202 11001010 111000011011
    203 11001011 111000011111
    204 11001100 111000111000
    205 11001101 111000111001
    206 11001110 111000111011
    207 11001111 111000111111
    208 11010000 111001000000
    209 11010001 111001000001
    210 11010010 111001000011
    211 11010011 111001000111
    212 11010100 111001001000
    213 11010101 111001001001
    214 11010110 111001001011
    215 11010111 111001001111
    216 11011000 111001011000
    217 11011001 111001011001
    218 11011010 111001011011
    219 11011011 111001011111
    220 11011100 111001111000
    221 11011101 111001111001
    222 11011110 111001111011
    223 11011111 111001111111
    224 11100000 111011000000
    225 11100001 111011000001
    226 11100010 111011000011
    227 11100011 111011000111
    228 11100100 111011001000
    229 11100101 111011001001
    230 11100110 111011001011
    231 11100111 111011001111
    232 11101000 111011011000
    233 11101001 111011011001
    234 11101010 111011011011
    235 11101011 111011011111
    236 11101100 111011111000
    237 11101101 111011111001
    238 11101110 111011111011
    239 11101111 111011111111
    240 11110000 111111000000
    241 11110001 111111000001
    242 11110010 111111000011
    243 11110011 111111000111
    244 11110100 111111001000
    245 11110101 111111001001
    246 11110110 111111001011
    247 11110111 111111001111
    248 11111000 111111011000
    249 11111001 111111011001
    250 11111010 111111011011
    251 11111011 111111011111
    252 11111100 111111111000
    253 11111101 111111111001
    254 11111110 111111111011
    255 11111111 111111111111
}

proc bad_code {text} {
    list [catch {lumtas::encoder::pattern $text} message options] [lindex [dict get $options -errorcode] 2] $message
}

test encoder-table-size {the table holds every code once, in order} -body {
    set wrong {}
    set expected 0
    foreach {code bits word} $table {
        if {$code != $expected} {
            lappend wrong "row $expected: $code"
        }
        incr expected
    }
    list $expected $wrong
} -result {256 {}}

test encoder-table-bits {each row's B7..B0 is its code in binary} -body {
    set wrong {}
    foreach {code bits word} $table {
        if {[scan $bits %b] != $code} {
            lappend wrong $code
        }
    }
    set wrong
} -result {}

test encoder-table {every code's enables equal the table's row} -body {
    set wrong {}
    foreach {code bits word} $table {
        set got [lumtas::encoder::word [lumtas::encoder::pattern $code]]
        if {$got ne $word} {
            lappend wrong "$code: $got, table $word"
        }
    }
    set wrong
} -result {}

test encoder-units {every code's enables carry as many units as the code} -body {
    set wrong {}
    for {set code 0} {$code < 256} {incr code} {
        set units [lumtas::encoder::units [lumtas::encoder::pattern $code]]
        if {$units != $code} {
            lappend wrong "$code: $units units"
        }
    }
    set wrong
} -result {}

test encoder-order {the pattern lists D0 first} -body {
    lumtas::encoder::pattern 1
} -result {1 0 0 0 0 0 0 0 0 0 0 0}

test encoder-ends {codes 0 and 255, the ends of the range, are taken} -body {
    list [lumtas::encoder::units [lumtas::encoder::pattern 0]] [lumtas::encoder::units [lumtas::encoder::pattern 255]]
} -result {0 255}

test encoder-forms {leading zeros stay decimal, and 0x hex is read} -body {
    list [lumtas::encoder::code 012] [lumtas::encoder::code 0x1F] [lumtas::encoder::code 0XfF]
} -result {12 31 255}

test encoder-below {code -1 is out of range} -body {
    bad_code -1
} -result {1 RANGE {code '-1': out of range 0 to 255}}

test encoder-above {code 256 is out of range} -body {
    bad_code 256
} -result {1 RANGE {code '256': out of range 0 to 255}}

test encoder-above-hex {code 0x100 is out of range} -body {
    bad_code 0x100
} -result {1 RANGE {code '0x100': out of range 0 to 255}}

test encoder-huge {a number too large for a machine word is out of range} -body {
    bad_code 123456789012345678901234567890
} -result {1 RANGE {code '123456789012345678901234567890': out of range 0 to 255}}

test encoder-empty {an empty code fails} -body {
    bad_code ""
} -result {1 CODE {code '': not a whole number (0 to 255, decimal or 0x hex)}}

test encoder-letters {a code with a letter after its digits fails} -body {
    bad_code 12a
} -result {1 CODE {code '12a': not a whole number (0 to 255, decimal or 0x hex)}}

test encoder-bad-hex {a hex code with a digit that is no hex digit fails} -body {
    bad_code 0x1G
} -result {1 CODE {code '0x1G': not a whole number (0 to 255, decimal or 0x hex)}}

test encoder-list {a list of codes fails} -body {
    bad_code {1 2}
} -result {1 CODE {code '1 2': not a whole number (0 to 255, decimal or 0x hex)}}

test encoder-fraction {a code with a fraction fails} -body {
    bad_code 16.0
} -result {1 CODE {code '16.0': not a whole number (0 to 255, decimal or 0x hex)}}

test encoder-units-short {a pattern of 11 enables fails} -body {
    catch {lumtas::encoder::units {0 0 0 0 0 0 0 0 0 0 0}} message
    set message
} -result {pattern '0 0 0 0 0 0 0 0 0 0 0': not 12 enables}

test encoder-units-garbled {an enable other than 0 or 1 fails, by name} -body {
    catch {lumtas::encoder::units {0 0 0 0 2 0 0 0 0 0 0 0}} message
    set message
} -result {pattern '0 0 0 0 2 0 0 0 0 0 0 0': enable D4 is '2', not 0 or 1}

test encoder-cli {bin/lumtas encoder prints a code's enables and units} -body {
    exec tclsh [file join $root bin lumtas] encoder 27
} -result {code 27  B7..B0 00011011  D11..D0 000001011111  units 27}

test encoder-cli-bad {bin/lumtas encoder fails on a code out of range, with the reason} -body {
    list [catch {exec tclsh [file join $root bin lumtas] encoder 256} message] $message
} -result {1 {lumtas: code '256': out of range 0 to 255}}

test encoder-cli-usage {bin/lumtas encoder without a code fails} -body {
    list [catch {exec tclsh [file join $root bin lumtas] encoder} message] $message
} -result {1 {lumtas: usage: lumtas encoder CODE}}

cleanupTests
