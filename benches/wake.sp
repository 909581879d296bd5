* wake: from power-down release to the first of a run of good residues
.include ../spice/tutsa_subadc.spice
.include ../spice/tutsa_mdac.spice
.include ../spice/tutsa_stage.spice
.include stage_bench.inc
.include reset_grouping.inc

* INPUT AND NEXT STAGE
* A changing input, one level a conversion, walking through the codes. The next stage's capacitors are
* driven to the opposite full-scale residue of each conversion.
vinp_source vinp_drive 0 pwl(0 0.600 85n 0.600 86n 0.680 185n 0.680 186n 0.520 285n 0.520 286n 0.745
+ 385n 0.745 386n 0.455 485n 0.455 486n 0.615 585n 0.615 586n 0.585 685n 0.585 686n 0.850 785n 0.850
+ 786n 0.350 885n 0.350 886n 0.600 985n 0.600 986n 0.680 1085n 0.680 1086n 0.520 1185n 0.520 1186n 0.745)
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 pwl(0 0.600 85n 0.600 86n 0.520 185n 0.520 186n 0.680 285n 0.680 286n 0.455
+ 385n 0.455 386n 0.745 485n 0.745 486n 0.585 585n 0.585 586n 0.615 685n 0.615 686n 0.350 785n 0.350
+ 786n 0.850 885n 0.850 886n 0.600 985n 0.600 986n 0.520 1085n 0.520 1086n 0.680 1185n 0.680 1186n 0.455)
rinn vinn_drive vinn 50
vnextp_source next_drive_p_source 0 pwl(0 0.350 85n 0.350 86n 0.350 185n 0.350 186n 0.850 285n 0.850
+ 286n 0.350 385n 0.350 386n 0.850 485n 0.850 486n 0.350 585n 0.350 586n 0.850 685n 0.850 686n 0.350
+ 785n 0.350 786n 0.850 885n 0.850 886n 0.350 985n 0.350 986n 0.350 1085n 0.350 1086n 0.850 1185n 0.850
+ 1186n 0.350)
rnextp next_drive_p_source next_drive_p 50
vnextn_source next_drive_n_source 0 pwl(0 0.850 85n 0.850 86n 0.850 185n 0.850 186n 0.350 285n 0.350
+ 286n 0.850 385n 0.850 386n 0.350 485n 0.350 486n 0.850 585n 0.850 586n 0.350 685n 0.350 686n 0.850
+ 785n 0.850 786n 0.350 885n 0.350 886n 0.850 985n 0.850 986n 0.850 1085n 0.850 1086n 0.350 1185n 0.350
+ 1186n 0.850)
rnextn next_drive_n_source next_drive_n 50
* Power-down from the start, so that every node settles at its forced level; release at 100 ns.
vpd pd_drive 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_drive pd 100
vcal cal_drive 0 0
rcal cal_drive cal 100

* The run ends after the conversion that follows the second 0 V level, so a wake-up of up to about 0.9 us
* is measured and a longer one fails the row.
.tran 1n 1130n uic
.save v(voutp) v(voutn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vrefp_lad) v(vrefn_lad)
+ v(xstage.phi1e) v(xstage.phi2) v(code0) v(code1) v(code2)
.control
set wr_singlescale
set wr_vecnames
run
let outd = v(voutp) - v(voutn)
let ind = v(vinp) - v(vinn)
let refd = v(vrefp) - v(vrefn)
let ladd = v(vrefp_lad) - v(vrefn_lad)
let phi1e = v(xstage.phi1e)
let phi2 = v(xstage.phi2)
let c0 = v(code0)
let c1 = v(code1)
let c2 = v(code2)
wrdata wake.dat outd ind refd ladd phi1e phi2 c0 c1 c2
.endc
.end
