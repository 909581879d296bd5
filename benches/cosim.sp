* cosim: the controller under d_cosim running its search on the transistor stage
.include ../spice/tutsa_subadc.spice
.include ../spice/tutsa_mdac.spice
.include ../spice/tutsa_stage.spice
.include stage_bench.inc
.include quantizer.inc

* KNOWN CAPACITANCE ERRORS
* 4 fF on the p side of unit 11 (reset group 2) and unit 15 (reset group 0). The seed's first swap leaves
* both groups alone, so it ties and is kept; the swap after the trial lost to power-down moves unit 15 into
* group 2, which doubles the spread, so it is dropped.
* The bottom plates are named as in the extracted array, which flattens xu11/botp to xu11_botp. A schematic
* name would make a new, floating node, and the post-script fails a run without one keep and one drop.
xextra11 xstage.xmdac.topp xstage.xmdac.xarr.xu11_botp cap_cmim w=1.6u l=1.6u
xextra15 xstage.xmdac.topp xstage.xmdac.xarr.xu15_botp cap_cmim w=1.6u l=1.6u

* INPUT
* The input is held: in measurement the buses sample the references, not vin.
vinp_source vinp_drive 0 0.6
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 0.6
rinn vinn_drive vinn 50
* The next stage's capacitors swing between the two full-scale residues from one conversion to the next.
vnextp_source next_drive_p_source 0 pulse(0.35 0.85 85n 1n 1n 99n 200n)
rnextp next_drive_p_source next_drive_p 50
vnextn_source next_drive_n_source 0 pulse(0.85 0.35 85n 1n 1n 99n 200n)
rnextn next_drive_n_source next_drive_n 50

* CONTROLS
* Reset released in cycle 0, start sampled at the edge of cycle 1. pd rises in the first cycle of the second
* swap trial, is sampled high at the edge of cycle 13 and low at the edge of cycle 14, so the controller holds
* from cycle 14 and measures again from cycle 16. The run ends in cycle 21, after the last decision.
vreset reset_source 0 pwl(0 0 50n 0 50.2n {vddd})
rreset reset_source rst_n 100
vstart start_source 0 pwl(0 0 60n 0 60.2n {vddd} 130n {vddd} 130.2n 0)
rstart start_source start 100
vpd pd_source 0 pwl(0 0 1240n 0 1240.2n {vddd} 1390n {vddd} 1390.2n 0)
rpd pd_source pd 100
ainputs [rst_n pd start clk] [rst_n_d pd_d start_d clk_d] input_bridge
.model input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* CONTROLLER
aconfig [rst_n_d pd_d start_d clk_d q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [cal_d done_d decision_d kept_d refresh_d
+ a31_d a30_d a29_d a28_d a27_d a26_d a25_d a24_d a23_d a22_d a21_d a20_d a19_d a18_d a17_d a16_d a15_d a14_d a13_d a12_d a11_d a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d] controller
.model controller d_cosim(simulation="$ROOT/build/cosim/tutsa_config_cosim.so" delay=2n)

* CONTROLLER PINS
* Each output drives its stage pin through 200 ohm with 100 ps edges.
.subckt pin_driver digital pin
adrive [digital] [drive] driver_bridge
rsource drive pin 200
.model driver_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.ends pin_driver
xcal cal_d cal pin_driver
xdone done_d done pin_driver
xdecision decision_d decision pin_driver
xkept kept_d kept pin_driver
xrefresh refresh_d refresh pin_driver
xaddr0 a0_d addr0 pin_driver
xaddr1 a1_d addr1 pin_driver
xaddr2 a2_d addr2 pin_driver
xaddr3 a3_d addr3 pin_driver
xaddr4 a4_d addr4 pin_driver
xaddr5 a5_d addr5 pin_driver
xaddr6 a6_d addr6 pin_driver
xaddr7 a7_d addr7 pin_driver
xaddr8 a8_d addr8 pin_driver
xaddr9 a9_d addr9 pin_driver
xaddr10 a10_d addr10 pin_driver
xaddr11 a11_d addr11 pin_driver
xaddr12 a12_d addr12 pin_driver
xaddr13 a13_d addr13 pin_driver
xaddr14 a14_d addr14 pin_driver
xaddr15 a15_d addr15 pin_driver
xaddr16 a16_d addr16 pin_driver
xaddr17 a17_d addr17 pin_driver
xaddr18 a18_d addr18 pin_driver
xaddr19 a19_d addr19 pin_driver
xaddr20 a20_d addr20 pin_driver
xaddr21 a21_d addr21 pin_driver
xaddr22 a22_d addr22 pin_driver
xaddr23 a23_d addr23 pin_driver
xaddr24 a24_d addr24 pin_driver
xaddr25 a25_d addr25 pin_driver
xaddr26 a26_d addr26 pin_driver
xaddr27 a27_d addr27 pin_driver
xaddr28 a28_d addr28 pin_driver
xaddr29 a29_d addr29 pin_driver
xaddr30 a30_d addr30 pin_driver
xaddr31 a31_d addr31 pin_driver
xwdone done 0 cparasitic c=5f
xwdecision decision 0 cparasitic c=5f
xwkept kept 0 cparasitic c=5f
xwrefresh refresh 0 cparasitic c=5f

* QUANTIZER
* Tracks from 43 ns after the actual rise of phi2 and samples at 45 ns.
aphi2 [xstage.phi2] [phi2_d] phi2_bridge
.model phi2_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
atrack phi2_d track_d track_delay
.model track_delay d_buffer(rise_delay=43n fall_delay=1n)
ajudge phi2_d judge_d judge_delay
.model judge_delay d_buffer(rise_delay=45n fall_delay=1n)
ajudge_invert judge_d judge_nd judge_invert
.model judge_invert d_inverter(rise_delay=10p fall_delay=10p)
awindow [track_d judge_nd] window_d window_gate
.model window_gate d_and(rise_delay=10p fall_delay=10p)
atrigger_out [window_d] [trig] trigger_bridge
.model trigger_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
xquantizer voutp voutn trig q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tutsa_quantizer vth={vddd/2}
amonitor [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0] monitor_bridge
.model monitor_bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bcode code 0 v = 2048 * v(qa11) + 1024 * v(qa10) + 512 * v(qa9) + 256 * v(qa8) + 128 * v(qa7) + 64 * v(qa6) +
+ 32 * v(qa5) + 16 * v(qa4) + 8 * v(qa3) + 4 * v(qa2) + 2 * v(qa1) + 1 * v(qa0)

.tran 1n 2200n uic
.save v(cal) v(pd) v(done) v(decision) v(kept) v(refresh) v(code) v(voutp) v(voutn)
+ v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5) v(addr6) v(addr7) v(addr8) v(addr9) v(addr10) v(addr11) v(addr12) v(addr13) v(addr14) v(addr15) v(addr16) v(addr17) v(addr18) v(addr19) v(addr20) v(addr21) v(addr22) v(addr23) v(addr24) v(addr25) v(addr26) v(addr27) v(addr28) v(addr29) v(addr30) v(addr31)
.control
set wr_singlescale
set wr_vecnames
run
let cal = v(cal)
let pd = v(pd)
let done = v(done)
let decision = v(decision)
let kept = v(kept)
let refresh = v(refresh)
let code = v(code)
let a0 = v(addr0)
let a1 = v(addr1)
let a2 = v(addr2)
let a3 = v(addr3)
let a4 = v(addr4)
let a5 = v(addr5)
let a6 = v(addr6)
let a7 = v(addr7)
let a8 = v(addr8)
let a9 = v(addr9)
let a10 = v(addr10)
let a11 = v(addr11)
let a12 = v(addr12)
let a13 = v(addr13)
let a14 = v(addr14)
let a15 = v(addr15)
let a16 = v(addr16)
let a17 = v(addr17)
let a18 = v(addr18)
let a19 = v(addr19)
let a20 = v(addr20)
let a21 = v(addr21)
let a22 = v(addr22)
let a23 = v(addr23)
let a24 = v(addr24)
let a25 = v(addr25)
let a26 = v(addr26)
let a27 = v(addr27)
let a28 = v(addr28)
let a29 = v(addr29)
let a30 = v(addr30)
let a31 = v(addr31)
wrdata cosim.dat cal pd done decision kept refresh code a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
.endc
.end
