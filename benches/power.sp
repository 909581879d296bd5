* power: the stage converting a full-scale sine at 10 MS/s
.include ../spice/tutsa_subadc.spice
.include ../spice/tutsa_mdac.spice
.include ../spice/tutsa_stage.spice
.include stage_bench.inc
.include reset_grouping.inc

* INPUT
* 0.48 V differential peak at 1.27 MHz, so that the conversions walk through every code
vinp_source vinp_drive 0 sin(0.6 0.24 1.27meg 0 0 0)
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 sin(0.6 -0.24 1.27meg 0 0 0)
rinn vinn_drive vinn 50
* The next stage's capacitors swing between the two full-scale residues from one conversion to the next.
vnextp_source next_drive_p_source 0 pulse(0.35 0.85 85n 1n 1n 99n 200n)
rnextp next_drive_p_source next_drive_p 50
vnextn_source next_drive_n_source 0 pulse(0.85 0.35 85n 1n 1n 99n 200n)
rnextn next_drive_n_source next_drive_n 50
vpd pd_drive 0 0
rpd pd_drive pd 100
vcal cal_drive 0 0
rcal cal_drive cal 100

.tran 1n 520n uic
.save i(vdda) i(vrefp_source) i(vrefn_source) i(vrefp_lad_source) i(vrefn_lad_source) i(vcm_source)
* Averages over four whole conversions after the first one.
.meas tran analog_mw avg par('-1000*vdd*i(vdda)') from=120n to=520n
.meas tran reference_mw avg par('-1000*(0.85*i(vrefp_source)+0.35*i(vrefn_source)+0.85*i(vrefp_lad_source)+0.35*i(vrefn_lad_source)+0.6*i(vcm_source))') from=120n to=520n
.meas tran total_mw param='analog_mw+reference_mw'
.end
