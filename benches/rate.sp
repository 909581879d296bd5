* rate: one whole-stage clock cycle, to measure the simulation rate
.include ../spice/tutsa_subadc.spice
.include ../spice/tutsa_mdac.spice
.include ../spice/tutsa_stage.spice
.include stage_bench.inc
.include reset_grouping.inc

vinp_source vinp_drive 0 0.7
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 0.5
rinn vinn_drive vinn 50
vnextp_source next_drive_p 0 0.6
vnextn_source next_drive_n 0 0.6
vpd pd_drive 0 0
rpd pd_drive pd 100
vcal cal_drive 0 0
rcal cal_drive cal 100

.tran 1n 220n uic
.save v(voutp) v(voutn)
.meas tran residue_v find par('v(voutp)-v(voutn)') at=218n
.end
