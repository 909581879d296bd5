.subckt tutsa_subadc vinp vinn vrefp_lad vrefn_lad strobe strobeb cal pd code0 code1 code2 sp1 sn1 sz1 sp2 sn2 sz2 sp3 sn3 sz3 vdda vssa

* LADDER
xladder pd t3 t5 t7 t9 t11 t13 vrefp_lad vrefn_lad vdda vssa tutsa_ladder

* COMPARATORS
* Swapping the tap pair flips the sign of the threshold.
xcomp1 vinp vinn t3 t13 strobe strobeb c1 c1b vdda vssa tutsa_comp
xcomp2 vinp vinn t5 t11 strobe strobeb c2 c2b vdda vssa tutsa_comp
xcomp3 vinp vinn t7 t9 strobe strobeb c3 c3b vdda vssa tutsa_comp
xcomp4 vinp vinn t9 t7 strobe strobeb c4 c4b vdda vssa tutsa_comp
xcomp5 vinp vinn t11 t5 strobe strobeb c5 c5b vdda vssa tutsa_comp
xcomp6 vinp vinn t13 t3 strobe strobeb c6 c6b vdda vssa tutsa_comp

* DECODER
xdec c1 c2 c3 c4 c5 c6 cal code0 code1 code2 sp1 sn1 sz1 sp2 sn2 sz2 sp3 sn3 sz3 vdda vssa tutsa_dacdec

* INPUT DECOUPLING
* vinp and vinn take back the strobe kick of six comparators' gate networks and each tap that of two, so the inputs get three times the tap capacitance.
xcinp vinp vssa cap_cmim w=32u l=32u m=1
xcinn vinn vssa cap_cmim w=32u l=32u m=1

* ROUTES
xwinp vinp vssa cparasitic C=5f
xwinn vinn vssa cparasitic C=5f
xwstrobe strobe vssa cparasitic C=5f
xwstrobeb strobeb vssa cparasitic C=5f
.ends tutsa_subadc
