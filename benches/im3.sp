tafbiquad im3: two tones of 150 mV peak differential output each
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128
.param amp=33u

Vdd vdd 0 {vdd}
Vten ten 0 0
Itone1 inn inp dc 0 sin(0 {amp} 10meg)
Itone2 inn inp dc 0 sin(0 {amp} 11meg)
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach ota xo1 xo2 xo3
  foreach dev xmn1 xmn2
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach dev xmp1 xmp2
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  foreach dev xmtn1 xmtn2
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach dev xmtp1 xmtp2 xmsp1 xmsp2
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vds]
    save @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  end
end
tran 0.2n 3u 0 0.2n
let vout = v(outp) - v(outn)
wrdata im3.txt vout
foreach ota xo1 xo2 xo3
  foreach dev xmn1 xmn2
    wrdata margin_{$ota}_{$dev}.txt @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach dev xmp1 xmp2
    wrdata margin_{$ota}_{$dev}.txt @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  foreach dev xmtn1 xmtn2
    wrdata margin_{$ota}_{$dev}.txt @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach dev xmtp1 xmtp2 xmsp1 xmsp2
    wrdata margin_{$ota}_{$dev}.txt @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xboard.xdut.xcore.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  end
end
.endc
.end
