* boot: tutsa_boot's gate drive over the input range, its device voltages and junction bias

* SUPPLY AND PHASES
* The run starts from zero with vdda ramping in 10 ns, because the operating point fails at tt and -40 C.
* phi1 switches alone with 100 ps edges, the hardest turn-on, with cal and pd low for four conversions.
vdda vdda 0 pwl(0 0 10n {vdd})
vphi1 phi1 0 pulse(0 {vdd} 20n 100p 100p 48n 100n)
vcal cal 0 pwl(0 0 385n 0 386n {vdd} 485n {vdd} 486n 0)
vpd pd 0 pwl(0 0 485n 0 486n {vdd})

* INPUT
* One level a conversion, changed in phi2: 0.6 V to warm up, then 0.35, 0.6 and 0.85 V.
vin_source vin_drive 0 pwl(0 0.6 90n 0.6 91n 0.35 190n 0.35 191n 0.6 290n 0.6 291n 0.85)
rin vin_drive vin 50

xboot phi1 cal pd vin boot vdda 0 tutsa_boot

* LOAD
* Sixteen unit sampling switches on their 100 fF bottom plates, four bus switches as in tutsa_fbsw and
* tutsa_dacsw on the bus's own load, and the gate line through the array.
xsu0 plate0 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu1 plate1 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu2 plate2 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu3 plate3 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu4 plate4 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu5 plate5 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu6 plate6 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu7 plate7 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu8 plate8 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu9 plate9 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu10 plate10 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu11 plate11 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu12 plate12 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu13 plate13 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu14 plate14 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xsu15 plate15 boot vin 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcu0 plate0 0 cap_cmim w=8.1u l=8.1u
xcu1 plate1 0 cap_cmim w=8.1u l=8.1u
xcu2 plate2 0 cap_cmim w=8.1u l=8.1u
xcu3 plate3 0 cap_cmim w=8.1u l=8.1u
xcu4 plate4 0 cap_cmim w=8.1u l=8.1u
xcu5 plate5 0 cap_cmim w=8.1u l=8.1u
xcu6 plate6 0 cap_cmim w=8.1u l=8.1u
xcu7 plate7 0 cap_cmim w=8.1u l=8.1u
xcu8 plate8 0 cap_cmim w=8.1u l=8.1u
xcu9 plate9 0 cap_cmim w=8.1u l=8.1u
xcu10 plate10 0 cap_cmim w=8.1u l=8.1u
xcu11 plate11 0 cap_cmim w=8.1u l=8.1u
xcu12 plate12 0 cap_cmim w=8.1u l=8.1u
xcu13 plate13 0 cap_cmim w=8.1u l=8.1u
xcu14 plate14 0 cap_cmim w=8.1u l=8.1u
xcu15 plate15 0 cap_cmim w=8.1u l=8.1u
xsb0 bus0 boot vin 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsb1 bus1 boot vin 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsb2 bus2 boot vin 0 sg13_lv_nmos w=8u l=0.13u ng=2
xsb3 bus3 boot vin 0 sg13_lv_nmos w=8u l=0.13u ng=2
xwb0 bus0 0 cparasitic c=450f
xwb1 bus1 0 cparasitic c=450f
xwb2 bus2 0 cparasitic c=450f
xwb3 bus3 0 cparasitic c=450f
xline boot 0 cparasitic c=80f

* MONITORS
bvgs vgs 0 v=v(boot)-v(vin)
bboot boot_abs 0 v=abs(v(boot))

* Each device's largest voltage between gate, drain and source, NMOS bulk on vssa not counted
bcap cap_v 0 v=abs(v(xboot.top)-v(xboot.bot))
bpre pre_v 0 v=max(max(abs(v(xboot.top)-v(boot)), abs(v(boot)-v(xboot.prex))), abs(v(xboot.top)-v(xboot.prex)))
bpd pd_v 0 v=max(max(abs(v(pd)-v(xboot.prex)), abs(v(pd)-v(vdda))), abs(v(xboot.prex)-v(vdda)))
bsw sw_v 0 v=max(max(abs(v(xboot.top)-v(xboot.gatep)), abs(v(xboot.gatep)-v(boot))), abs(v(xboot.top)-v(boot)))
bvin vin_v 0 v=max(max(abs(v(boot)-v(xboot.bot)), abs(v(boot)-v(vin))), abs(v(xboot.bot)-v(vin)))
bhold hold_v 0 v=max(max(abs(v(xboot.hold)-v(xboot.bot)), abs(v(xboot.hold))), abs(v(xboot.bot)))
bgb gb_v 0 v=max(max(abs(v(boot)-v(xboot.gatep)), abs(v(boot)-v(xboot.bot))), abs(v(xboot.gatep)-v(xboot.bot)))
bgl gl_v 0 v=max(max(abs(v(xboot.en)-v(xboot.gatep)), abs(v(xboot.en)-v(xboot.bot))), abs(v(xboot.gatep)-v(xboot.bot)))
bgh gh_v 0 v=max(max(abs(v(xboot.en)-v(xboot.gatep)), abs(v(xboot.en)-v(vdda))), abs(v(xboot.gatep)-v(vdda)))
bbc bc_v 0 v=max(max(abs(v(vdda)-v(boot)), abs(v(vdda)-v(xboot.mid))), abs(v(boot)-v(xboot.mid)))
bbo bo_v 0 v=max(max(abs(v(xboot.enb)-v(xboot.mid)), abs(v(xboot.enb))), abs(v(xboot.mid)))
bload load_v 0 v=max(max(abs(v(boot)-v(vin)), abs(v(boot)-v(plate0))), abs(v(boot)-v(bus0)))

* Forward bias of every junction on a booster node: n+ on bot, boot, gatep and mid in the substrate, and
* the p+ of the PMOS whose well is on top (prex side of MPRE, boot side of MSW) or on vdda (gatep side of MGH).
bnplus nplus_fwd 0 v=max(max(-v(xboot.bot), -v(boot)), max(-v(xboot.gatep), -v(xboot.mid)))
bpplus pplus_fwd 0 v=max(max(v(xboot.prex)-v(xboot.top), v(boot)-v(xboot.top)), v(xboot.gatep)-v(vdda))

.tran 20p 580n uic
.save v(vgs) v(boot) v(vin) v(phi1) v(cap_v) v(pre_v) v(sw_v) v(vin_v) v(hold_v) v(gb_v) v(gl_v) v(gh_v) v(bc_v)
+ v(bo_v) v(load_v) v(pd_v) v(nplus_fwd) v(pplus_fwd) v(boot_abs) i(vdda)

* GATE DRIVE
* Read 1 ns before phi1 falls, once the switches have settled on each level.
.meas tran vgs_low find v(vgs) at=167n
.meas tran vgs_mid find v(vgs) at=267n
.meas tran vgs_high find v(vgs) at=367n
.meas tran vgs_min_v param='min(min(vgs_low, vgs_mid), vgs_high)'
.meas tran vgs_max_v param='max(max(vgs_low, vgs_mid), vgs_high)'
.meas tran vgs_min_pct param='100*vgs_min_v/vdd'
.meas tran boot_high_v find v(boot) at=367n
.meas tran turn_on trig v(phi1) val='vdd/2' td=300n rise=1 targ v(vgs) val='0.8*vdd' td=300n rise=1
.meas tran turn_on_ns param='1e9*turn_on'
* The switches must be off before phi2 rises, 1 ns after phi1 falls.
.meas tran turn_off trig v(phi1) val='vdd/2' td=300n fall=1 targ v(vgs) val=0.3 td=300n fall=1
.meas tran turn_off_ns param='1e9*turn_off'

* DEVICE VOLTAGES
.meas tran cap_max max v(cap_v) from=90n to=380n
.meas tran pre_max max v(pre_v) from=90n to=380n
.meas tran sw_max max v(sw_v) from=90n to=380n
.meas tran vin_max max v(vin_v) from=90n to=380n
.meas tran hold_max max v(hold_v) from=90n to=380n
.meas tran gb_max max v(gb_v) from=90n to=380n
.meas tran gl_max max v(gl_v) from=90n to=380n
.meas tran gh_max max v(gh_v) from=90n to=380n
.meas tran bc_max max v(bc_v) from=90n to=380n
.meas tran bo_max max v(bo_v) from=90n to=380n
.meas tran pd_max max v(pd_v) from=90n to=380n
.meas tran load_max max v(load_v) from=90n to=380n
.meas tran device_max_v param='max(max(max(max(cap_max, pre_max), max(sw_max, vin_max)), max(max(hold_max, gb_max), max(gl_max, gh_max))), max(max(bc_max, bo_max), max(pd_max, load_max)))'

* FORWARD BIAS
* Over every edge of the three judged conversions; the rise of phi1 is where a booster left floating goes below
* vssa.
.meas tran nplus_max max v(nplus_fwd) from=90n to=380n
.meas tran pplus_max max v(pplus_fwd) from=90n to=380n
.meas tran forward_bias_mv param='1000*max(nplus_max, pplus_max)'

* OFF UNDER CAL AND IN POWER-DOWN
* The booster's thin oxide leaks about 0.8 uA at ff and 85 C while it is charged, so the precharge opens in pd.
.meas tran pd_current avg i(vdda) from=540n to=580n
.meas tran pd_current_ua param='-1e6*pd_current'
.meas tran boot_off_max max v(boot_abs) from=400n to=580n
.meas tran boot_off_mv param='1000*boot_off_max'
.end
