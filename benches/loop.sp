TUTSA amplify-phase loop gain, differential and common mode

* SUPPLIES AND LEVELS
vsupply vdda 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 10
rlow low 0 1k
rhigh high vdda 1k

* DIFFERENTIAL LOOP
* The loop is opened at the output plates of the feedback capacitors. A 1e12 H choke keeps the
* DC path, a 1 F capacitor injects the test signal, and a copy of the feedback network loads the
* outputs in place of the real one.
xbiasd low ibiasd vdda 0 tutsa_bias
xotad tpnd tppd cmfbd low high low outpd outnd ibiasd vbcmd vdda 0 tutsa_ota
xcmfbd outpd outnd vcm low high high low low cmfbd vbcmd vdda 0 tutsa_cmfb

lbreakp outpd fbpd 1e12
lbreakn outnd fbnd 1e12
cinjp fbpd injp 1
cinjn fbnd injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

xcfpd fbpd tppd cap_cmim w=8.1u l=8.1u m=4
xcspd tppd vcm cap_cmim w=8.1u l=8.1u m=12
xwpd tppd 0 cparasitic C=150f
xcfnd fbnd tpnd cap_cmim w=8.1u l=8.1u m=4
xcsnd tpnd vcm cap_cmim w=8.1u l=8.1u m=12
xwnd tpnd 0 cparasitic C=150f

xcfpr outpd reppd cap_cmim w=8.1u l=8.1u m=4
xcspr reppd vcm cap_cmim w=8.1u l=8.1u m=12
xwpr reppd 0 cparasitic C=150f
xcfnr outnd repnd cap_cmim w=8.1u l=8.1u m=4
xcsnr repnd vcm cap_cmim w=8.1u l=8.1u m=12
xwnr repnd 0 cparasitic C=150f

xloadpd outpd 0 cap_cmim w=23.1u l=23.1u
xloadnd outnd 0 cap_cmim w=23.1u l=23.1u

* Chokes give the floating nodes their DC level. The top plates follow the outputs, which closes
* the differential loop at DC only, and the CMFB node takes the value that its refresh would leave.
ltoppd outpd tppd 1e12
ltopnd outnd tpnd 1e12
lreppd reppd vcm 1e12
lrepnd repnd vcm 1e12
bfixd fixd 0 v=v(vbcmd)+0.5*(v(outpd)+v(outnd))-v(vcm)
lfixd fixd cmfbd 1e12

* OPEN-LOOP GAIN
* The inputs are driven through 1 F from a 1 V differential source, and chokes from the outputs
* close the loop at DC only.
xbiasa low ibiasa vdda 0 tutsa_bias
xotaa inpa inna cmfba low high low outpa outna ibiasa vbcma vdda 0 tutsa_ota
xcmfba outpa outna vcm low high high low low cmfba vbcma vdda 0 tutsa_cmfb

ldcp outpa inna 1e12
ldcn outna inpa 1e12
cdrvp inpa drvp 1
cdrvn inna drvn 1
vdrvp drvp 0 dc 0 ac 0.5
vdrvn drvn 0 dc 0 ac -0.5

xcfpa outpa reppa cap_cmim w=8.1u l=8.1u m=4
xcspa reppa vcm cap_cmim w=8.1u l=8.1u m=12
xwpa reppa 0 cparasitic C=150f
xcfna outna repna cap_cmim w=8.1u l=8.1u m=4
xcsna repna vcm cap_cmim w=8.1u l=8.1u m=12
xwna repna 0 cparasitic C=150f
lreppa reppa vcm 1e12
lrepna repna vcm 1e12

xloadpa outpa 0 cap_cmim w=23.1u l=23.1u
xloadna outna 0 cap_cmim w=23.1u l=23.1u

bfixa fixa 0 v=v(vbcma)+0.5*(v(outpa)+v(outna))-v(vcm)
lfixa fixa cmfba 1e12

* COMMON-MODE LOOP
* The loop is opened at the vcmfb pin. A PMOS of the OTA's sense-device size puts the pin's
* gate load back on the CMFB side.
xbiasc low ibiasc vdda 0 tutsa_bias
xotac tpnc tppc cmfbc low high low outpc outnc ibiasc vbcmc vdda 0 tutsa_ota
xcmfbc outpc outnc vcm low high high low low sensec vbcmc vdda 0 tutsa_cmfb

xgateload 0 sensec vdda vdda sg13_lv_pmos w=20u l=0.5u ng=1 m=1 as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05
lcmbreak sensec cmfbc 1e12
cinjc cmfbc injc 1
vinjc injc 0 dc 0 ac 1

xcfpc outpc tppc cap_cmim w=8.1u l=8.1u m=4
xcspc tppc vcm cap_cmim w=8.1u l=8.1u m=12
xwpc tppc 0 cparasitic C=150f
xcfnc outnc tpnc cap_cmim w=8.1u l=8.1u m=4
xcsnc tpnc vcm cap_cmim w=8.1u l=8.1u m=12
xwnc tpnc 0 cparasitic C=150f

xloadpc outpc 0 cap_cmim w=23.1u l=23.1u
xloadnc outnc 0 cap_cmim w=23.1u l=23.1u

ltoppc outpc tppc 1e12
ltopnc outnc tpnc 1e12
bfixc fixc 0 v=v(vbcmc)+0.5*(v(outpc)+v(outnc))-v(vcm)
lfixc fixc sensec 1e12

* PROBES
* Differential readouts for the measures below, observing only.
bdiffd diffd 0 v=v(outpd)-v(outnd)
bdiffa diffa 0 v=v(outpa)-v(outna)

* ANALYSIS
* Starting guesses, relative to the supply, for every copy. Without them the operating point of the
* three copies together fails to converge and falls back to a transient one, in which the chokes are open.
.nodeset v(outpd)=0.6 v(outnd)=0.6 v(xotad.xp)={vdd-0.6} v(xotad.xn)={vdd-0.6} v(xotad.foldp)={vdd-0.22} v(xotad.foldn)={vdd-0.22}
.nodeset v(xotad.vbp)={vdd-0.53} v(xotad.vcp)={vdd-0.8} v(vbcmd)={vdd-0.5} v(cmfbd)={vdd-0.5} v(xotad.tail)=0.2 v(xotad.vcmn)=0.4 v(ibiasd)=0.38 v(xotad.vcn)=0.62
.nodeset v(outpa)=0.6 v(outna)=0.6 v(xotaa.xp)={vdd-0.6} v(xotaa.xn)={vdd-0.6} v(xotaa.foldp)={vdd-0.22} v(xotaa.foldn)={vdd-0.22}
.nodeset v(xotaa.vbp)={vdd-0.53} v(xotaa.vcp)={vdd-0.8} v(vbcma)={vdd-0.5} v(cmfba)={vdd-0.5} v(xotaa.tail)=0.2 v(xotaa.vcmn)=0.4 v(ibiasa)=0.38 v(xotaa.vcn)=0.62
.nodeset v(outpc)=0.6 v(outnc)=0.6 v(xotac.xp)={vdd-0.6} v(xotac.xn)={vdd-0.6} v(xotac.foldp)={vdd-0.22} v(xotac.foldn)={vdd-0.22}
.nodeset v(xotac.vbp)={vdd-0.53} v(xotac.vcp)={vdd-0.8} v(vbcmc)={vdd-0.5} v(sensec)={vdd-0.5} v(cmfbc)={vdd-0.5} v(xotac.tail)=0.2 v(xotac.vcmn)=0.4 v(ibiasc)=0.38 v(xotac.vcn)=0.62
.ac dec 40 10 10g

* The injected differential signal is exactly 1 V, so v(diffd) is minus the loop gain.
.meas ac xover_hz when vdb(diffd)=0 fall=1
.meas ac pm_rad find vp(diffd) when vdb(diffd)=0 fall=1
.meas ac pm_deg param='pm_rad*180/3.14159265'
.meas ac crossover_mhz param='xover_hz/1e6'
.meas ac gain_db find vdb(diffa) at=100
.meas ac ugf_hz when vdb(diffa)=0 fall=1
.meas ac ugf_mhz param='ugf_hz/1e6'

.meas ac cm_xover_hz when vdb(sensec)=0 fall=1
.meas ac cm_pm_rad find vp(sensec) when vdb(sensec)=0 fall=1
.meas ac cm_pm_deg param='cm_pm_rad*180/3.14159265'
.meas ac cm_crossover_mhz param='cm_xover_hz/1e6'

.save v(diffd) v(diffa) v(sensec)
.end
