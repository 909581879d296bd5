TUTSA input-referred noise estimate: .noise of the amplify-phase network plus kT/C of sampling

* SUPPLIES AND LEVELS
vsupply vdda 0 {vdd}
vcmsrc vcmsrc 0 0.6
rcm vcmsrc vcm 10
rlow low 0 1k
rhigh high vdda 1k

* AMPLIFIER IN ITS AMPLIFY-PHASE NETWORK
xbias low ibias vdda 0 tutsa_bias
xota tpn tpp cmfb low high low outp outn ibias vbcm vdda 0 tutsa_ota
xcmfb outp outn vcm low high high low low cmfb vbcm vdda 0 tutsa_cmfb

xcfp outp tpp cap_cmim w=8.1u l=8.1u m=4
xcsp tpp dacp cap_cmim w=8.1u l=8.1u m=12
xwp tpp 0 cparasitic C=150f
xcfn outn tpn cap_cmim w=8.1u l=8.1u m=4
xcsn tpn dacn cap_cmim w=8.1u l=8.1u m=12
xwn tpn 0 cparasitic C=150f
xloadp outp 0 cap_cmim w=23u l=23u
xloadn outn 0 cap_cmim w=23u l=23u

* DAC side on the 10 ohm reference source, which also serves as the noise input
vsigp dacp_source 0 dc 0.6 ac 1
rsigp dacp_source dacp 10
vsign dacn_source 0 dc 0.6
rsign dacn_source dacn 10

* The chokes close the loop at DC only, and the CMFB node takes the level that its refresh would leave.
ltopp outp tpp 1e12
ltopn outn tpn 1e12
bfix fix 0 v=v(vbcm)+0.5*(v(outp)+v(outn))-v(vcm)
lfix fix cmfb 1e12

* Absolute temperature for kT/C
btemperature kelvin 0 v=temper+273.15
.nodeset v(outp)=0.6 v(outn)=0.6 v(xota.xp)={vdd-0.6} v(xota.xn)={vdd-0.6} v(xota.foldp)={vdd-0.22} v(xota.foldn)={vdd-0.22}
.nodeset v(xota.vbp)={vdd-0.53} v(xota.vcp)={vdd-0.8} v(vbcm)={vdd-0.5} v(cmfb)={vdd-0.5} v(xota.tail)=0.2 v(xota.vcmn)=0.4 v(ibias)=0.38 v(xota.vcn)=0.62

* The operating point failed for one mismatch draw of 101 (seed 68), stuck at an inner node of xcsn.
* A 1e15 ohm shunt on every node lets it converge, and left the figures of seed 1 unchanged.
.option rshunt=1e15

.control
op
let kelvin = v(kelvin)
set kelvin_value = "$&kelvin"
noise v(outp,outn) vsigp dec 20 1k 10g
setplot noise2
* Output noise of the amplify phase, referred to the input by the stage gain of 4, and the sampled
* noise of each top plate. The reset switch samples kT on 1.6 pF plus the 150 fF parasitic, and the
* charge is read through the 1.6 pF alone, so each side gives kT (1.6 pF + 150 fF) / (1.6 pF)^2.
let amplify_uv = 1e6 * onoise_total / 4
let sampling_uv = 1e6 * sqrt(2 * 1.380649e-23 * $kelvin_value * (1.6e-12 + 150e-15)) / 1.6e-12
let input_uv = sqrt(amplify_uv * amplify_uv + sampling_uv * sampling_uv)
let output_uv = 1e6 * onoise_total
echo "output_uv = $&output_uv"
echo "amplify_uv = $&amplify_uv"
echo "sampling_uv = $&sampling_uv"
echo "input_uv = $&input_uv"
.endc
.end
