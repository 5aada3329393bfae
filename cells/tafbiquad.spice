.subckt tafbiquad inp inn outp outn iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 test_en osc vdd vss

XBias iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 test_en ibias1 ibias2 ibias3 ishunt icomp
+ vtune_n vtune_p vnref vdd vss bias_dac

* COMMON-MODE LINKS
* Crossed: V1 is read at OTA1's vn and steers OTA2 and OTA3, Vout is read at OTA3's vn and steers
* OTA1. Each OTA's own vn senses the node that drives it, so local sensing would close a positive loop.
XCore inp inn outp outn vn1 vn3 vn3 vn1 vn1 ibias1 ibias2 ibias3 ishunt vtune_n vtune_p vnref test_en
+ vdd vss biquad_core

XComp outp outn osc icomp test_en vdd vss comparator

* TEST-MODE LEVEL LOOP
XLevel inp inn ibias1 ibias2 vnref test_en vdd vss level_loop

* WIRE LOADS
Cw_vn1 vn1 vss 15f
Cw_vn3 vn3 vss 15f
Cw_vtune_n vtune_n vss 20f
Cw_vtune_p vtune_p vss 20f
Cw_vnref vnref vss 20f
Cw_ibias1 ibias1 vss 10f
Cw_ibias2 ibias2 vss 10f
Cw_ibias3 ibias3 vss 10f
Cw_ishunt ishunt vss 10f
Cw_icomp icomp vss 10f
Cw_levelp inp vss 2f
Cw_leveln inn vss 2f
.ends tafbiquad
