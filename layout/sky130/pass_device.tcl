# Pass device from the kit generator

proc pass_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

if {[catch {
    set generator [pass_env PASS_GENERATOR]
    set w [pass_env PASS_W]
    set l [pass_env PASS_L]
    set nf [pass_env PASS_NF]
    set m [pass_env PASS_M]
    set cell [pass_env PASS_CELL]
    set gds [pass_env PASS_GDS]

    # Defaults of the device, then the caller's sizes; the generator's name ends in _draw.
    set base [string range $generator 0 end-5]
    # Draw no guard ring here (guard 0), since prasize draws both rings around the whole device in the top cell.
    # Cover every contact column with mcon and met1 over its full height (viasrc, viadrn 100), for the straps above.
    set params [dict merge [${base}_defaults] [dict create \
        w $w l $l nf $nf m $m \
        guard 0 \
        topc 1 botc 1 poverlap 0 doverlap 1 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        diffcov 100 polycov 100]]

    cellname create $cell
    load $cell
    box values 0 0 0 0
    $generator $params
    select top cell
    file delete -force $gds
    gds write $gds
    # Magic reports a failed write without raising an error.
    if {![file exists $gds] || [file size $gds] == 0} {
        error "no GDS written to $gds"
    }
} problem]} {
    puts "PASS_DEVICE ERROR $problem"
    quit -noprompt
}
# Print this line last and only on success, since prasize.layout.ldo_pass looks for it.
puts "PASS_DEVICE WRITTEN $gds"
quit -noprompt
