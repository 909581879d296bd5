TUTSA bias start-up after a fast and a slow supply ramp

* SUPPLIES
* The reference copy has its supply from the start, so its current is the final value.
vref supref 0 {vdd}
vfast supfast 0 pwl(0 0 100n 0 110n {vdd})
vslow supslow 0 pwl(0 0 100n 0 10.1u {vdd})
rref supref vddref 1
rfast supfast vddfast 1
rslow supslow vddslow 1

* LEVELS
* Common mode and control pins follow their own supply through resistors, as the stage's pins would.
rcmref1 vddref vcmref 10k
rcmref2 vcmref 0 10k
rcmfast1 vddfast vcmfast 10k
rcmfast2 vcmfast 0 10k
rcmslow1 vddslow vcmslow 10k
rcmslow2 vcmslow 0 10k
rpdref pdref 0 1k
rpdfast pdfast 0 1k
rpdslow pdslow 0 1k
rphref vddref phref 1k
rphfast vddfast phfast 1k
rphslow vddslow phslow 1k

* BIAS WITH THE OTA AS ITS LOAD
* The OTAs sit in their reset phase with vcmfb tied to vbcm, so their CMFB plays no part.
xbiasref pdref ibref vddref 0 tutsa_bias
xotaref vcmref vcmref vbref phref 0 pdref outpref outnref ibref vbref vddref 0 tutsa_ota
xbiasfast pdfast ibfast vddfast 0 tutsa_bias
xotafast vcmfast vcmfast vbfast phfast 0 pdfast outpfast outnfast ibfast vbfast vddfast 0 tutsa_ota
xbiasslow pdslow ibslow vddslow 0 tutsa_bias
xotaslow vcmslow vcmslow vbslow phslow 0 pdslow outpslow outnslow ibslow vbslow vddslow 0 tutsa_ota

* ANALYSIS
.tran 1n 14u 0 5n

* The beta-multiplier current is the voltage across its resistor, so the ratio to the reference
* copy's gives the relative error directly. A ramp counts as 0 when the current is already
* within 2 % before the supply has finished rising.
.meas tran settle_fast when par('abs(v(xbiasfast.nr)/v(xbiasref.nr)-1)')=0.02 cross=last
.meas tran settle_slow when par('abs(v(xbiasslow.nr)/v(xbiasref.nr)-1)')=0.02 cross=last
.meas tran time_fast_us param='max(settle_fast-110n,0)/1u'
.meas tran time_slow_us param='max(settle_slow-10.1u,0)/1u'
.meas tran time_us param='max(time_fast_us,time_slow_us)'
.meas tran resistor_v find v(xbiasref.nr) at=14u

.save v(xbiasfast.nr) v(xbiasslow.nr) v(xbiasref.nr)
.end
