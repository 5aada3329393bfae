# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
source layout/ota.tcl
source layout/biquad_core.tcl
file mkdir build/layout
cd build/layout

load biquad_core
draw_ota
draw_biquad_core .

# Every cell's .mag goes beside biquad_core.mag, the GDS holds them all.
load biquad_core
writeall force
gds write biquad_core.gds
quit -noprompt
