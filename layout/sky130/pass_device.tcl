# The LDO's pass device, pfet_g5v0d10v5, drawn by the kit's generator into its own cell and written as GDS.
# Run in batch by prasize.layout.ldo_pass:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc pass_device.tcl
# Inputs, all from the environment (the caller reads them from designs/ldo.toml and the kit file):
#   PASS_GENERATOR  the kit's draw procedure, e.g. sky130::sky130_fd_pr__pfet_g5v0d10v5_draw
#   PASS_W PASS_L   finger width and length, um
#   PASS_NF PASS_M  fingers per row (shared diffusion) and rows
#   PASS_CELL       name of the cell to write
#   PASS_GDS        GDS file to write
# No guard ring here (guard 0): prasize draws both rings, in the top cell, around the whole device.
# Every contact column gets mcon and met1 over its full height (viasrc, viadrn 100), for the straps above.
# The last line printed on success is "PASS_DEVICE WRITTEN <file>"; the caller looks for it.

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
puts "PASS_DEVICE WRITTEN $gds"
quit -noprompt
