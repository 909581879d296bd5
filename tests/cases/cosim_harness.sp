TUTSA controller under d_cosim with the bench quantizer and an imitated stage

.options num_threads=1
.param vddd=1.2 vmid={vddd/2} vref=0.5 vcm=0.6 offset=0.007
.include ../../benches/quantizer.inc

* UNIT CAPACITANCES IN FF
* Units 11 (group 2) and 15 (group 0) carry 4 fF more, the rest a small fixed scatter, so the spread is tens of codes.
.param c0=100.1 c1=100.2 c2=99.7 c3=100.1 c4=99.9 c5=100.0 c6=100.3 c7=99.8
.param c8=100.0 c9=100.2 c10=99.9 c11=104.0 c12=99.7 c13=100.1 c14=100.0 c15=104.0

* CLOCK AND CONTROLS
vclk clk_source 0 pulse(0 {vddd} 50n 200p 200p 49.8n 100n)
vreset reset_source 0 pwl(0 0 80n 0 80.2n {vddd})
vstart start_source 0 pwl(0 0 90n 0 90.2n {vddd} 160n {vddd} 160.2n 0)
vpd pd_source 0 pwl(0 0 1380n 0 1380.2n {vddd} 1530n {vddd} 1530.2n 0)
rclk clk_source clk 50
rreset reset_source rst_n 50
rstart start_source start 50
rpd pd_source pd 50
cclk clk 0 5f
creset rst_n 0 5f
cstart start 0 5f
cpd pd 0 5f
ainputs [rst_n pd start clk] [rst_n_d pd_d start_d clk_d] input_bridge
.model input_bridge adc_bridge(in_low={vmid} in_high={vmid} rise_delay=10p fall_delay=10p)

* The quantizer samples 2.5 ns before each rising clk edge, where 45 ns after the rise of phi2 would fall.
vtrig trig_source 0 pulse(0 {vddd} 145.5n 100p 100p 1.9n 100n)
rtrig trig_source trig 50
ctrig trig 0 5f

* CONTROLLER
aconfig [rst_n_d pd_d start_d clk_d q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [cal_d done_d decision_d kept_d refresh_d
+ a31_d a30_d a29_d a28_d a27_d a26_d a25_d a24_d a23_d a22_d a21_d a20_d a19_d a18_d a17_d a16_d
+ a15_d a14_d a13_d a12_d a11_d a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d] controller
.model controller d_cosim(simulation="build/cosim/tutsa_config_cosim.so" delay=2n)

* PIN DRIVERS
.subckt pin_driver digital pin
adrive [digital] [drive] driver_bridge
rsource drive pin 200
cload pin 0 10f
.model driver_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.ends pin_driver
xcal cal_d cal pin_driver
xdone done_d done pin_driver
xdecision decision_d decision pin_driver
xkept kept_d kept pin_driver
xrefresh refresh_d refresh pin_driver
xa31 a31_d a31 pin_driver
xa30 a30_d a30 pin_driver
xa29 a29_d a29 pin_driver
xa28 a28_d a28 pin_driver
xa27 a27_d a27 pin_driver
xa26 a26_d a26 pin_driver
xa25 a25_d a25 pin_driver
xa24 a24_d a24 pin_driver
xa23 a23_d a23 pin_driver
xa22 a22_d a22 pin_driver
xa21 a21_d a21 pin_driver
xa20 a20_d a20 pin_driver
xa19 a19_d a19 pin_driver
xa18 a18_d a18 pin_driver
xa17 a17_d a17 pin_driver
xa16 a16_d a16 pin_driver
xa15 a15_d a15 pin_driver
xa14 a14_d a14 pin_driver
xa13 a13_d a13 pin_driver
xa12 a12_d a12 pin_driver
xa11 a11_d a11 pin_driver
xa10 a10_d a10 pin_driver
xa9 a9_d a9 pin_driver
xa8 a8_d a8 pin_driver
xa7 a7_d a7 pin_driver
xa6 a6_d a6 pin_driver
xa5 a5_d a5 pin_driver
xa4 a4_d a4 pin_driver
xa3 a3_d a3 pin_driver
xa2 a2_d a2 pin_driver
xa1 a1_d a1 pin_driver
xa0 a0_d a0 pin_driver

* IMITATED STAGE
* A unit with address 0 is on the feedback bus, one with address 1 on the compared bus.
.func on_bus(high, low, bus) = (high > vmid) * 2 + (low > vmid) == bus
bfeedback feedback 0 v = c0 * on_bus(v(a1), v(a0), 0) + c1 * on_bus(v(a3), v(a2), 0) +
+ c2 * on_bus(v(a5), v(a4), 0) + c3 * on_bus(v(a7), v(a6), 0) + c4 * on_bus(v(a9), v(a8), 0) +
+ c5 * on_bus(v(a11), v(a10), 0) + c6 * on_bus(v(a13), v(a12), 0) + c7 * on_bus(v(a15), v(a14), 0) +
+ c8 * on_bus(v(a17), v(a16), 0) + c9 * on_bus(v(a19), v(a18), 0) + c10 * on_bus(v(a21), v(a20), 0) +
+ c11 * on_bus(v(a23), v(a22), 0) + c12 * on_bus(v(a25), v(a24), 0) + c13 * on_bus(v(a27), v(a26), 0) +
+ c14 * on_bus(v(a29), v(a28), 0) + c15 * on_bus(v(a31), v(a30), 0)
bcompared compared 0 v = c0 * on_bus(v(a1), v(a0), 1) + c1 * on_bus(v(a3), v(a2), 1) +
+ c2 * on_bus(v(a5), v(a4), 1) + c3 * on_bus(v(a7), v(a6), 1) + c4 * on_bus(v(a9), v(a8), 1) +
+ c5 * on_bus(v(a11), v(a10), 1) + c6 * on_bus(v(a13), v(a12), 1) + c7 * on_bus(v(a15), v(a14), 1) +
+ c8 * on_bus(v(a17), v(a16), 1) + c9 * on_bus(v(a19), v(a18), 1) + c10 * on_bus(v(a21), v(a20), 1) +
+ c11 * on_bus(v(a23), v(a22), 1) + c12 * on_bus(v(a25), v(a24), 1) + c13 * on_bus(v(a27), v(a26), 1) +
+ c14 * on_bus(v(a29), v(a28), 1) + c15 * on_bus(v(a31), v(a30), 1)
bresidue residue 0 v = v(pd) > vmid ? 0 : v(cal) > vmid ? vref * (v(feedback) - v(compared)) / max(v(feedback), 1) + offset : 0.05
bplus plus_source 0 v = vcm + v(residue) / 2
bminus minus_source 0 v = vcm - v(residue) / 2
rplus plus_source voutp 1k
rminus minus_source voutn 1k
cplus voutp 0 0.8p
cminus voutn 0 0.8p

* QUANTIZER
xquantizer voutp voutn trig q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tutsa_quantizer vth={vmid}

* MONITORS
amonitor [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0] monitor_bridge
.model monitor_bridge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bcode code 0 v = 2048 * v(qa11) + 1024 * v(qa10) + 512 * v(qa9) + 256 * v(qa8) + 128 * v(qa7) + 64 * v(qa6) +
+ 32 * v(qa5) + 16 * v(qa4) + 8 * v(qa3) + 4 * v(qa2) + 2 * v(qa1) + 1 * v(qa0)
baddr addr 0 v = 2147483648 * (v(a31) > vmid) + 1073741824 * (v(a30) > vmid) + 536870912 * (v(a29) > vmid) + 268435456 * (v(a28) > vmid) +
+ 134217728 * (v(a27) > vmid) + 67108864 * (v(a26) > vmid) + 33554432 * (v(a25) > vmid) + 16777216 * (v(a24) > vmid) +
+ 8388608 * (v(a23) > vmid) + 4194304 * (v(a22) > vmid) + 2097152 * (v(a21) > vmid) + 1048576 * (v(a20) > vmid) +
+ 524288 * (v(a19) > vmid) + 262144 * (v(a18) > vmid) + 131072 * (v(a17) > vmid) + 65536 * (v(a16) > vmid) +
+ 32768 * (v(a15) > vmid) + 16384 * (v(a14) > vmid) + 8192 * (v(a13) > vmid) + 4096 * (v(a12) > vmid) +
+ 2048 * (v(a11) > vmid) + 1024 * (v(a10) > vmid) + 512 * (v(a9) > vmid) + 256 * (v(a8) > vmid) +
+ 128 * (v(a7) > vmid) + 64 * (v(a6) > vmid) + 32 * (v(a5) > vmid) + 16 * (v(a4) > vmid) +
+ 8 * (v(a3) > vmid) + 4 * (v(a2) > vmid) + 2 * (v(a1) > vmid) + 1 * (v(a0) > vmid)

.control
tran 1n 3.1u
linearize v(cal) v(decision) v(kept) v(refresh) v(done) v(code) v(addr) v(pd)

* SAMPLE EVERY CYCLE
* Rising clk edges are at 50 ns + k 100 ns and the time step is 1 ns, so an index is a time in ns.
* Flags are read in the middle of a cycle, pd also 1 ns before the edge, and the code of conversion k after its
* sample and before the next.
let cycles = 30
let cal_at = vector(cycles) * 0
let pd_at = vector(cycles) * 0
let pd_edge = vector(cycles) * 0
let done_at = vector(cycles) * 0
let decision_at = vector(cycles) * 0
let kept_at = vector(cycles) * 0
let refresh_at = vector(cycles) * 0
let addr_at = vector(cycles) * 0
let code_of = vector(cycles) * 0
let k = 0
while k lt cycles
  let middle = 100 + 100 * k
  let cal_at[k] = v(cal)[middle] gt 0.6
  let pd_at[k] = v(pd)[middle] gt 0.6
  let pd_edge[k] = v(pd)[middle - 51] gt 0.6
  let done_at[k] = v(done)[middle] gt 0.6
  let decision_at[k] = v(decision)[middle] gt 0.6
  let kept_at[k] = v(kept)[middle] gt 0.6
  let refresh_at[k] = v(refresh)[middle] gt 0.6
  let addr_at[k] = v(addr)[middle]
  let code_of[k] = floor(v(code)[middle + 70] + 0.5)
  let k = k + 1
end

* DECISIONS
* A trial is four conversions and one idle cycle, and its decision shows in the cycle after.
let decisions = 0
let refreshes = 0
let keeps = 0
let drops = 0
let discarded = 0
let decision_errors = 0
let best_spread = 0
let k = 5
while k lt cycles
  if decision_at[k] = 1
    let decisions = decisions + 1
    let first = k - 5
    if cal_at[first] + cal_at[first + 1] + cal_at[first + 2] + cal_at[first + 3] ne 4 | cal_at[k - 1] ne 0
      let decision_errors = decision_errors + 1
    end
    let code0 = code_of[first]
    let code1 = code_of[first + 1]
    let code2 = code_of[first + 2]
    let code3 = code_of[first + 3]
    let total = code0 + code1 + code2 + code3
    let size1 = total - 4 * code0
    let size2 = size1 + total - 4 * code1
    let size3 = size2 + total - 4 * code2
    let largest = 0
    let smallest = 0
    if size1 gt largest
      let largest = size1
    end
    if size2 gt largest
      let largest = size2
    end
    if size3 gt largest
      let largest = size3
    end
    if size1 lt smallest
      let smallest = size1
    end
    if size2 lt smallest
      let smallest = size2
    end
    if size3 lt smallest
      let smallest = size3
    end
    let spread = largest - smallest
    let clipped = 0
    if code0 = 0 | code1 = 0 | code2 = 0 | code3 = 0
      let clipped = 1
    end
    if code0 = 4095 | code1 = 4095 | code2 = 4095 | code3 = 4095
      let clipped = 1
    end
    if clipped = 1
      let discarded = discarded + 1
      let expected = 0
    else
      if refresh_at[k] = 1
        let refreshes = refreshes + 1
        let expected = 1
        let best_spread = spread
      else
        let expected = spread le best_spread
        if expected = 1
          let keeps = keeps + 1
          let best_spread = spread
        else
          let drops = drops + 1
        end
      end
    end
    if kept_at[k] ne expected
      let decision_errors = decision_errors + 1
    end
    let kept = kept_at[k]
    echo "trial at cycle $&first: codes $&code0 $&code1 $&code2 $&code3, spread $&spread quarter codes, kept $&kept"
  end
  let k = k + 1
end

* POWER-DOWN
* pd is sampled on a rising edge and acted on at the next, so the hold shows from the second cycle with pd high.
* From then until the next measurement, cal must stay low and addr must not move. wake_cycles counts from the
* first edge that samples pd low to the first measurement cycle.
let pd_errors = 0
let holding = 0
let held_addr = 0
let released = 0
let wake_cycles = 0
let k = 2
while k lt cycles
  if holding = 1 & cal_at[k] = 1
    let holding = 0
    let wake_cycles = k - released
  end
  if holding = 0 & pd_at[k - 1] = 1 & pd_at[k - 2] = 1
    let holding = 1
    let held_addr = addr_at[k]
  end
  if holding = 1
    if cal_at[k] = 1 | abs(addr_at[k] - held_addr) gt 0.5
      let pd_errors = pd_errors + 1
    end
  end
  if pd_edge[k] = 0 & pd_edge[k - 1] = 1
    let released = k
  end
  let k = k + 1
end

* RESULT
* The seed's first swap trial is kept and the one after the trial lost to pd is dropped, which leaves this grouping.
* errors also counts a run that makes fewer decisions than this schedule, so a controller that never ran fails.
let expected_addr = 531713700
let grouping_errors = abs(addr_at[cycles - 1] - expected_addr) gt 0.5
let finished = done_at[cycles - 1]
let errors = decision_errors + pd_errors + grouping_errors + (decisions ne 3) + (wake_cycles ne 2) + (finished ne 1)
echo "decisions = $&decisions"
echo "refreshes = $&refreshes"
echo "keeps = $&keeps"
echo "drops = $&drops"
echo "discarded = $&discarded"
echo "decision_errors = $&decision_errors"
echo "pd_errors = $&pd_errors"
echo "wake_cycles = $&wake_cycles"
echo "grouping_errors = $&grouping_errors"
echo "done = $&finished"
let final_addr = addr_at[cycles - 1]
set numdgt=12
print final_addr
echo "errors = $&errors"
.endc

.end
