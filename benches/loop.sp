* loop: amplify-phase loop gain of the MDAC, opened at the OTA outputs and at its vcmfb pin
.include ../build/loop/tutsa_mdac_open.spice
.include reset_grouping.inc

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vlogic_high logic_high 0 {vddd}
vlogic_low logic_low 0 0
vrefp_source vrefp_drive 0 0.85
rrefp vrefp_drive vrefp 10
vrefn_source vrefn_drive 0 0.35
rrefn vrefn_drive vrefn 10
vcm_source vcm_drive 0 0.6
rcm vcm_drive vcm 10
vinp_source vinp_drive 0 0.6
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 0.6
rinn vinn_drive vinn 50

* PHASES AT THEIR AMPLIFY LEVELS
rphi1 phi1 0 100
rphi1b phi1b vdda 100
rphi1e phi1e 0 100
rphi1eb phi1eb vdda 100
rphi2 phi2 vdda 100
rphi2b phi2b 0 100
rcal cal logic_low 100
rpd pd 0 100

* BUS CONTROLS
* D = 0 puts every DAC bus on vcm. The control section moves them to the references (D = +3).
vselect_up select_up 0 0
vselect_zero select_zero 0 {vdd}
rsp1 sp1 select_up 100
rsp2 sp2 select_up 100
rsp3 sp3 select_up 100
rsn1 sn1 0 100
rsn2 sn2 0 100
rsn3 sn3 0 100
rsz1 sz1 select_zero 100
rsz2 sz2 select_zero 100
rsz3 sz3 select_zero 100

* STAGE
xbias pd ibias vdda 0 tutsa_bias
xmdac vinp vinn vrefp vrefn vcm voutp voutn phi1 phi1b phi1e phi1eb phi2 phi2b cal pd
+ sp1 sn1 sz1 sp2 sn2 sz2 sp3 sn3 sz3
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15
+ addr16 addr17 addr18 addr19 addr20 addr21 addr22 addr23 addr24 addr25 addr26 addr27 addr28 addr29 addr30 addr31
+ ibias vdda 0 tutsa_mdac_open
xloadp voutp 0 cap_cmim w=23u l=23u
xloadn voutn 0 cap_cmim w=23u l=23u

* BREAKS
* Tian's injection: each source adds in the direction of the loop, and the current goes into the node
* downstream of it. The sources are zero except in their own run.
vbreakp voutp xmdac.ota_outp dc 0 ac 0
vbreakn voutn xmdac.ota_outn dc 0 ac 0 180
ibreakp 0 voutp dc 0 ac 0
ibreakn 0 voutn dc 0 ac 0 180
vbreakc xmdac.ota_vcmfb xmdac.vcmfb dc 0 ac 0
ibreakc 0 xmdac.ota_vcmfb dc 0 ac 0

* DC LEVELS
* The top plates and vcmfb float in amplify. Chokes give them their level at DC only: the top plates
* sit at vcm, their reset level, and vcmfb takes the level that the CMFB refresh leaves on it, vbcm
* plus the output common-mode error. vbcm is copied into vcmfb_reference after a first operating
* point, because a behavioural source that reads vbcm directly stops every stepping method.
* The differential loop stays open at DC, which holds the outputs only while the OTA is symmetric.
ltopp vcm xmdac.topp 1e12
ltopn vcm xmdac.topn 1e12
vcmfb_reference cmfb_reference 0 {vdd-0.5}
bcmfb_level cmfb_level 0 v=v(cmfb_reference)+0.5*(v(voutp)+v(voutn))-v(vcm)
lcmfb_level cmfb_level xmdac.vcmfb 1e12

* Starting guesses relative to the supply. Without them the operating point of some netlists fails
* every stepping method and falls back to a transient one, in which the chokes are open.
.nodeset v(voutp)=0.6 v(voutn)=0.6 v(xmdac.ota_outp)=0.6 v(xmdac.ota_outn)=0.6
.nodeset v(xmdac.xota.xp)={vdd-0.6} v(xmdac.xota.xn)={vdd-0.6} v(xmdac.xota.foldp)={vdd-0.22} v(xmdac.xota.foldn)={vdd-0.22}
.nodeset v(xmdac.xota.vbp)={vdd-0.53} v(xmdac.xota.vcp)={vdd-0.8} v(xmdac.vbcm)={vdd-0.5} v(xmdac.vcmfb)={vdd-0.5}
.nodeset v(xmdac.ota_vcmfb)={vdd-0.5} v(xmdac.xota.tail)=0.2 v(xmdac.xota.vcmn)=0.4 v(ibias)=0.38 v(xmdac.xota.vcn)=0.62

.save v(vdda) v(xmdac.vbcm) v(voutp) v(voutn) v(xmdac.ota_outp) v(xmdac.ota_outn) v(xmdac.topp) v(xmdac.topn) v(xmdac.ota_vcmfb)
+ i(vbreakp) i(vbreakn) i(vbreakc)

.control
set wr_singlescale
set wr_vecnames

op
let supply = v(vdda)
set supply_volts = "$&supply"
let refresh_level = v(xmdac.vbcm)
alter vcmfb_reference dc = $&refresh_level

* D = 0
* Each code gets the voltage and current runs of the differential and the common-mode break. The
* differential quantities are p minus n, so 0.5 V (or A) on each side injects exactly 1.
alter vbreakp acmag = 0.5
alter vbreakn acmag = 0.5
ac dec 40 10 10g
let loop_v = v(voutp) - v(voutn)
let loop_i = i(vbreakn) - i(vbreakp)
let ota_in = v(xmdac.topn) - v(xmdac.topp)
let ota_out = v(xmdac.ota_outp) - v(xmdac.ota_outn)
wrdata loop_d0.diff_voltage.dat loop_v loop_i ota_in ota_out
alter vbreakp acmag = 0
alter vbreakn acmag = 0

alter ibreakp acmag = 0.5
alter ibreakn acmag = 0.5
ac dec 40 10 10g
let loop_v = v(voutp) - v(voutn)
let loop_i = i(vbreakn) - i(vbreakp)
let ota_in = v(xmdac.topn) - v(xmdac.topp)
let ota_out = v(xmdac.ota_outp) - v(xmdac.ota_outn)
wrdata loop_d0.diff_current.dat loop_v loop_i ota_in ota_out
alter ibreakp acmag = 0
alter ibreakn acmag = 0

alter vbreakc acmag = 1
ac dec 40 10 10g
let loop_v = v(xmdac.ota_vcmfb)
let loop_i = -i(vbreakc)
wrdata loop_d0.cm_voltage.dat loop_v loop_i
alter vbreakc acmag = 0

alter ibreakc acmag = 1
ac dec 40 10 10g
let loop_v = v(xmdac.ota_vcmfb)
let loop_i = -i(vbreakc)
wrdata loop_d0.cm_current.dat loop_v loop_i
alter ibreakc acmag = 0

* D = +3
* D = -3 is its mirror image.
alter vselect_up dc = $supply_volts
alter vselect_zero dc = 0
alter vbreakp acmag = 0.5
alter vbreakn acmag = 0.5
ac dec 40 10 10g
let loop_v = v(voutp) - v(voutn)
let loop_i = i(vbreakn) - i(vbreakp)
let ota_in = v(xmdac.topn) - v(xmdac.topp)
let ota_out = v(xmdac.ota_outp) - v(xmdac.ota_outn)
wrdata loop_d3.diff_voltage.dat loop_v loop_i ota_in ota_out
alter vbreakp acmag = 0
alter vbreakn acmag = 0

alter ibreakp acmag = 0.5
alter ibreakn acmag = 0.5
ac dec 40 10 10g
let loop_v = v(voutp) - v(voutn)
let loop_i = i(vbreakn) - i(vbreakp)
let ota_in = v(xmdac.topn) - v(xmdac.topp)
let ota_out = v(xmdac.ota_outp) - v(xmdac.ota_outn)
wrdata loop_d3.diff_current.dat loop_v loop_i ota_in ota_out
alter ibreakp acmag = 0
alter ibreakn acmag = 0

alter vbreakc acmag = 1
ac dec 40 10 10g
let loop_v = v(xmdac.ota_vcmfb)
let loop_i = -i(vbreakc)
wrdata loop_d3.cm_voltage.dat loop_v loop_i
alter vbreakc acmag = 0

alter ibreakc acmag = 1
ac dec 40 10 10g
let loop_v = v(xmdac.ota_vcmfb)
let loop_i = -i(vbreakc)
wrdata loop_d3.cm_current.dat loop_v loop_i
alter ibreakc acmag = 0
.endc
.end
