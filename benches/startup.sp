start-up of bias and oscillator from a discharged state

* All nodes start at 0 V with the supply up, but for the tank nodes at VDD and the amplitude
* loop's integrator at 0 V. EN rises at 10 ns; the oscillator sits in band 8 with VCTRL forced
* to V_mid (SEL = 1) by vforce. From 380 to 580 ns a switch takes the oscillator's bias current,
* which holds the tail off, and the oscillator must start again.

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven enable 0 pwl(0 0 10n 0 10.1n {vdd})
ren enable en 1k
vsel sel_high 0 {vdd}
rsel0 sel_high sel0 1k
rsel1 vss sel1 1k
rsel2 vss sel2 1k
rband3 sel_high b3 1k
rband2 vss b2 1k
rband1 vss b1 1k
rband0 vss b0 1k

* BIAS
* vprobe is an ammeter on the oscillator's bias current.
xbias vdd vss en ib_vco ib_cml ib_buf iu_cp iu_vf bias
vprobe ib_vco ib_vco_core 0

* TAIL-OFF PULSE
voff off_source 0 pwl(0 0 380n 0 380.1n {vdd} 580n {vdd} 580.1n 0)
roff off_source off 1k
xoff ib_vco_core off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* CONTROL VOLTAGE
xforce vdd vss vctrl sel2 sel1 sel0 iu_vf vforce
xfilter vctrl vss lpf

* OSCILLATOR AND ITS LOADS
.include spice/vco.spice
xvco vdd vss tp tn vctrl b3 b2 b1 b0 ib_vco_core vco
xdivider vdd vss tp tn div_p div_n ib_cml div2_cml
xconverter vdd vss div_p div_n div_out cml2cmos
xbuffer vdd vss tp tn out ib_buf outbuf
cload out 0 200f

* The pump is off during start-up; a kit diode of its size stands in for its I_u input.
xpump iu_cp iu_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

.ic v(tp)={vdd} v(tn)={vdd} v(xvco.xswing.vz)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* VCTRL still moves the frequency by 0.2% at 280 ns, so the pulse waits until 380 ns. The
* restart must settle within the 140 ns after it; each start keeps 50 ns for its final
* frequency, and a later start fails the bench rather than passing it.
tran 1p 720n 0 5p uic
wrdata startup.txt v(tp) v(tn) v(en) i(vprobe) v(off) v(div_out)
rusage all
.endc

.end
