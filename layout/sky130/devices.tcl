# Devices from the kit generators

proc device_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

# Fixed options per kind. No device draws a guard ring of its own (guard 0), since prasize draws the rings
# around each group. Transistors cover every contact column with mcon and met1 over its full height, for
# the straps above. Capacitor arrays join their top plates and their bottom plates on met4 (tconnect,
# bconnect).
proc device_options {kind} {
    switch -- $kind {
        hv_pmos - hv_nmos {
            return {guard 0 poverlap 0 doverlap 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
                    diffcov 100 polycov 100}
        }
        resistor {
            return {guard 0 full_metal 1}
        }
        capacitor {
            return {bconnect 1 tconnect 1}
        }
        default {
            error "unknown device kind '$kind'"
        }
    }
}

# Stop on any size the generator's check would change, since the generator would draw another device.
proc device_check {cell base sizes params} {
    set checked [sky130::${base}_check $params]
    dict for {key value} $sizes {
        set given [magic::spice2float $value]
        set drawn [magic::spice2float [dict get $checked $key]]
        if {abs($drawn - $given) > 1e-6 * max(1.0, abs($given))} {
            error "cell $cell: the generator refuses $key $value (it would draw $drawn)"
        }
    }
}

if {[catch {
    set list [device_env DEVICE_LIST]
    set folder [device_env DEVICE_FOLDER]
    set handle [open $list]
    set lines [split [read $handle] "\n"]
    close $handle

    # Draw each device into its own cell and file
    set count 0
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        set cell [lindex $line 0]
        set kind [lindex $line 1]
        set generator [lindex $line 2]
        set sizes [lrange $line 3 end]
        # The generator's name ends in _draw; its defaults and check share the base.
        set base [string range [namespace tail $generator] 0 end-5]
        set params [dict merge [sky130::${base}_defaults] [device_options $kind] $sizes]
        device_check $cell $base $sizes $params

        cellname create $cell
        load $cell
        box values 0 0 0 0
        $generator $params
        select top cell
        set gds [file join $folder $cell.gds]
        file delete -force $gds
        gds write $gds
        # Magic reports a failed write without raising an error.
        if {![file exists $gds] || [file size $gds] == 0} {
            error "no GDS written to $gds"
        }
        incr count
    }
    if {$count == 0} {
        error "no device in $list"
    }
} problem]} {
    puts "DEVICES ERROR $problem"
    quit -noprompt
}
# Print this line last and only on success, since prasize.layout.magic looks for it.
puts "DEVICES WRITTEN $count"
quit -noprompt
