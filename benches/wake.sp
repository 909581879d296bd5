* wake: from power-down release to the first of a run of good residues
.include ../spice/tutsa_subadc.spice
.include ../spice/tutsa_mdac.spice
.include ../spice/tutsa_stage.spice
.include stage_bench.inc
.include reset_grouping.inc

* INPUT
* A changing input, one level a conversion, walking through the codes
vinp_source vinp_drive 0 pwl(0 0.6 85n 0.600 86n 0.680 185n 0.680 186n 0.520 285n 0.520 286n 0.745 385n 0.745
+ 386n 0.455 485n 0.455 486n 0.615 585n 0.615 586n 0.585 685n 0.585 686n 0.850 785n 0.850
+ 786n 0.350 885n 0.350 886n 0.600 985n 0.600 986n 0.680 1085n 0.680 1086n 0.520 1185n 0.520
+ 1186n 0.745 1285n 0.745 1286n 0.455 1385n 0.455 1386n 0.615 1485n 0.615 1486n 0.585 1585n 0.585
+ 1586n 0.850 1685n 0.850 1686n 0.350 1785n 0.350 1786n 0.600 1885n 0.600 1886n 0.680 1985n 0.680
+ 1986n 0.520 2085n 0.520 2086n 0.745 2185n 0.745 2186n 0.455 2285n 0.455 2286n 0.615)
rinp vinp_drive vinp 50
vinn_source vinn_drive 0 pwl(0 0.6 85n 0.600 86n 0.520 185n 0.520 186n 0.680 285n 0.680 286n 0.455 385n 0.455
+ 386n 0.745 485n 0.745 486n 0.585 585n 0.585 586n 0.615 685n 0.615 686n 0.350 785n 0.350
+ 786n 0.850 885n 0.850 886n 0.600 985n 0.600 986n 0.520 1085n 0.520 1086n 0.680 1185n 0.680
+ 1186n 0.455 1285n 0.455 1286n 0.745 1385n 0.745 1386n 0.585 1485n 0.585 1486n 0.615 1585n 0.615
+ 1586n 0.350 1685n 0.350 1686n 0.850 1785n 0.850 1786n 0.600 1885n 0.600 1886n 0.520 1985n 0.520
+ 1986n 0.680 2085n 0.680 2086n 0.455 2185n 0.455 2186n 0.745 2285n 0.745 2286n 0.585)
rinn vinn_drive vinn 50
* Power-down from the start, so that every node settles at its forced level; release at 100 ns.
vpd pd_drive 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_drive pd 100
vcal cal_drive 0 0
rcal cal_drive cal 100

.tran 1n 2330n uic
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
