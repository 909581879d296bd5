TUTSA OTA settling of a 0.5 V differential step in the amplify-phase network

* SUPPLY AND LEVELS
vsupply vdda 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 10
vpd spd 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd spd pd 1k

* CLOCKS
* Five 10 MHz cycles let the CMFB charge settle after power-down, and the sixth amplify phase
* is held to 1 us so that its end value serves as the settled output.
vphi1e sphi1e 0 pwl(0n {vdd} 148n {vdd} 148.2n 0 200n 0 200.2n {vdd} 248n {vdd} 248.2n 0 300n 0 300.2n {vdd} 348n {vdd} 348.2n 0 400n 0 400.2n {vdd} 448n {vdd} 448.2n 0 500n 0 500.2n {vdd} 548n {vdd} 548.2n 0 600n 0 600.2n {vdd} 648n {vdd} 648.2n 0)
vphi1eb sphi1eb 0 pwl(0n 0 148n 0 148.2n {vdd} 200n {vdd} 200.2n 0 248n 0 248.2n {vdd} 300n {vdd} 300.2n 0 348n 0 348.2n {vdd} 400n {vdd} 400.2n 0 448n 0 448.2n {vdd} 500n {vdd} 500.2n 0 548n 0 548.2n {vdd} 600n {vdd} 600.2n 0 648n 0 648.2n {vdd})
vphi1 sphi1 0 pwl(0n {vdd} 148.5n {vdd} 148.7n 0 200n 0 200.2n {vdd} 248.5n {vdd} 248.7n 0 300n 0 300.2n {vdd} 348.5n {vdd} 348.7n 0 400n 0 400.2n {vdd} 448.5n {vdd} 448.7n 0 500n 0 500.2n {vdd} 548.5n {vdd} 548.7n 0 600n 0 600.2n {vdd} 648.5n {vdd} 648.7n 0)
vphi1b sphi1b 0 pwl(0n 0 148.5n 0 148.7n {vdd} 200n {vdd} 200.2n 0 248.5n 0 248.7n {vdd} 300n {vdd} 300.2n 0 348.5n 0 348.7n {vdd} 400n {vdd} 400.2n 0 448.5n 0 448.7n {vdd} 500n {vdd} 500.2n 0 548.5n 0 548.7n {vdd} 600n {vdd} 600.2n 0 648.5n 0 648.7n {vdd})
vphi2 sphi2 0 pwl(0n 0 149.5n 0 149.7n {vdd} 199n {vdd} 199.2n 0 249.5n 0 249.7n {vdd} 299n {vdd} 299.2n 0 349.5n 0 349.7n {vdd} 399n {vdd} 399.2n 0 449.5n 0 449.7n {vdd} 499n {vdd} 499.2n 0 549.5n 0 549.7n {vdd} 599n {vdd} 599.2n 0 649.5n 0 649.7n {vdd})
vphi2b sphi2b 0 pwl(0n {vdd} 149.5n {vdd} 149.7n 0 199n 0 199.2n {vdd} 249.5n {vdd} 249.7n 0 299n 0 299.2n {vdd} 349.5n {vdd} 349.7n 0 399n 0 399.2n {vdd} 449.5n {vdd} 449.7n 0 499n 0 499.2n {vdd} 549.5n {vdd} 549.7n 0 599n 0 599.2n {vdd} 649.5n {vdd} 649.7n 0)
rphi1e sphi1e phi1e 1k
rphi1eb sphi1eb phi1eb 1k
rphi1 sphi1 phi1 1k
rphi1b sphi1b phi1b 1k
rphi2 sphi2 phi2 1k
rphi2b sphi2b phi2b 1k

* DAC BOTTOM PLATES
* Each amplify phase steps the twelve DAC units by 83.3 mV per side, which is 0.5 V at the output.
vbotp sbotp 0 pwl(0n 0.6 149.5n 0.6 149.7n 0.683333 199n 0.683333 199.2n 0.6 249.5n 0.6 249.7n 0.516667 299n 0.516667 299.2n 0.6 349.5n 0.6 349.7n 0.683333 399n 0.683333 399.2n 0.6 449.5n 0.6 449.7n 0.516667 499n 0.516667 499.2n 0.6 549.5n 0.6 549.7n 0.683333 599n 0.683333 599.2n 0.6 649.5n 0.6 649.7n 0.516667)
vbotn sbotn 0 pwl(0n 0.6 149.5n 0.6 149.7n 0.516667 199n 0.516667 199.2n 0.6 249.5n 0.6 249.7n 0.683333 299n 0.683333 299.2n 0.6 349.5n 0.6 349.7n 0.516667 399n 0.516667 399.2n 0.6 449.5n 0.6 449.7n 0.683333 499n 0.683333 499.2n 0.6 549.5n 0.6 549.7n 0.516667 599n 0.516667 599.2n 0.6 649.5n 0.6 649.7n 0.683333)
rbotp sbotp botp 10
rbotn sbotn botn 10

* AMPLIFIER
xbias pd ibias vdda 0 tutsa_bias
xota tpn tpp vcmfb phi1e phi1eb pd outp outn ibias vbcm vdda 0 tutsa_ota
xcmfb outp outn vcm phi1 phi1b phi2 phi2b pd vcmfb vbcm vdda 0 tutsa_cmfb

* NETWORK
xcfp outp tpp cap_cmim w=8.1u l=8.1u m=4
xcsp tpp botp cap_cmim w=8.1u l=8.1u m=12
xwp tpp 0 cparasitic C=150f
xcfn outn tpn cap_cmim w=8.1u l=8.1u m=4
xcsn tpn botn cap_cmim w=8.1u l=8.1u m=12
xwn tpn 0 cparasitic C=150f
xloadp outp 0 cap_cmim w=23.1u l=23.1u
xloadn outn 0 cap_cmim w=23.1u l=23.1u

* TOP-PLATE RESET
* The NMOS halves are 0.5 um long because a minimum-length device barely conducts at 0.6 V at ss and -40 C.
xrpn tpp phi1e vcm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xrpp tpp phi1eb vcm vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
xrnn tpn phi1e vcm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
xrnp tpn phi1eb vcm vdda sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05

* ANALYSIS
.tran 0.1n 1u 0 0.2n

* Amplify starts at 649.5 ns.
.meas tran outp40 find v(outp) at=689.5n
.meas tran outn40 find v(outn) at=689.5n
.meas tran outp45 find v(outp) at=694.5n
.meas tran outn45 find v(outn) at=694.5n
.meas tran outpend find v(outp) at=995n
.meas tran outnend find v(outn) at=995n
.meas tran error40_mv param='abs((outp40-outn40)-(outpend-outnend))*1000'
.meas tran error45_mv param='abs((outp45-outn45)-(outpend-outnend))*1000'
.meas tran step_v param='outpend-outnend'
.meas tran cm_error_mv param='((outpend+outnend)/2-0.6)*1000'
* Bias, OTA and CMFB together, over four whole cycles before the held amplify phase
.meas tran isupply avg i(vsupply) from=249.5n to=649.5n
.meas tran vsup find v(vdda) at=1n
.meas tran amplifier_power_mw param='-isupply*vsup*1e3'

.save v(outp) v(outn) v(vdda) i(vsupply)
.end
