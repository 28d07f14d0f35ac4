shrsr9 osc_core: quenched resistance and excess gain of srr_osc alone with an ideal 20 nH, Q 20 coil
* The tail is an ideal 230 uA sink (about the trimmed tail at tt), the IA an ideal 65 uA sink
* on tank_p, and vcmn comes from a copy of the bias block's replica; 1.4 pF stands in for the
* bank. An AC current across the tank gives Y; where Im Y = 0 the core's conductance is Y less
* the coil's 1/(R + jwL). The tail node sits at 0.1 to 0.15 V here, below what the DAC needs:
* the figures are for comparing netlists at one current, not the trimmed operating point.
* Prints: r_quench_ohm (the core's parallel resistance with quench high, at 915 MHz),
* excess_pct (the core's negative conductance over the coil's loss, less 1, in %), f0_mhz.

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/srr_osc.spice

* OPTIONS
.option method=trap

* PARAMETERS
.csparam vddc = {vdd}

* FORCE
Vdd VDD 0 {vdd}
Ven tail_en 0 {vdd}
Vq quench 0 dc 0
Itail tail 0 dc 230u
Iia tank_p 0 dc 65u
Lc tank_p lx 20n
Rc lx tank_n 5.75
Cb tank_p tank_n 1.4p
iinj tank_n tank_p dc 0 ac 1
Icm VDD vcmn dc 2.1u
XMr_cm vcmn vcmn vt_r 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; bias block's replica
XMa_cm vt_r vcmn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; its triode foot

* DUT
Xosc VDD 0 tank_p tank_n tail quench tail_en vcmn srr_osc

* PROBE
.save v(tank_p) v(tank_n) v(tail) v(vcmn)

* CONTROL
.control
set num_threads=1
setplot const
op
print v(tail) v(vcmn) v(tank_p)
ac lin 101 600meg 1400meg
let oc_w = 2*3.14159265*frequency
let oc_y = 1/(v(tank_p) - v(tank_n))
let oc_yc = 1/(5.75 + j(20e-9*oc_w))
let oc_b = imag(oc_y)
let oc_gk = real(oc_y - oc_yc)
let oc_gl = real(oc_yc)
meas ac oc_f0 when oc_b=0 rise=1
meas ac oc_gk0 find oc_gk at=oc_f0
meas ac oc_gl0 find oc_gl at=oc_f0
let excess_pct = 100*(-oc_gk0/oc_gl0 - 1)
let f0_mhz = oc_f0/1e6
echo "excess_pct = $&excess_pct"
echo "f0_mhz = $&f0_mhz"
alter Vq dc = $&vddc
op
ac lin 3 914meg 916meg
let oc_y = 1/(v(tank_p) - v(tank_n))
let oc_yc = 1/(5.75 + j(20e-9*2*3.14159265*frequency))
let oc_gq = real(oc_y - oc_yc)
let r_quench_ohm = 1/oc_gq[1]
echo "r_quench_ohm = $&r_quench_ohm"
.endc
.end
