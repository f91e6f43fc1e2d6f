# LUMTAS package index: one module a file, namespace lumtas::MODULE.
package ifneeded lumtas 0.1            [list source [file join $dir lumtas.tcl]]
package ifneeded lumtas::spec 0.1      [list source [file join $dir spec.tcl]]
package ifneeded lumtas::equations 0.1 [list source [file join $dir equations.tcl]]
package ifneeded lumtas::opoint 0.1    [list source [file join $dir opoint.tcl]]
package ifneeded lumtas::gmid 0.1      [list source [file join $dir gmid.tcl]]
package ifneeded lumtas::mismatch 0.1  [list source [file join $dir mismatch.tcl]]
package ifneeded lumtas::runner 0.1 [list source [file join $dir runner.tcl]]
