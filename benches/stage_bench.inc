
* SUPPLIES
* Every bench starts from zero (uic) with the supplies and references ramping up in 10 ns, because the
* operating point of the latches does not converge at ss and -40 C.
vdda vdda 0 pwl(0 0 10n {vdd})
vlogic_high logic_high 0 pwl(0 0 10n {vddd})
vlogic_low logic_low 0 0

* REFERENCES
* The DAC and the ladder have separate 10 ohm sources, so ladder current never moves the DAC reference.
vrefp_source vrefp_drive 0 pwl(0 0 10n 0.85)
rrefp vrefp_drive vrefp 10
vrefn_source vrefn_drive 0 pwl(0 0 10n 0.35)
rrefn vrefn_drive vrefn 10
vrefp_lad_source vrefp_lad_drive 0 pwl(0 0 10n 0.85)
rrefp_lad vrefp_lad_drive vrefp_lad 10
vrefn_lad_source vrefn_lad_drive 0 pwl(0 0 10n 0.35)
rrefn_lad vrefn_lad_drive vrefn_lad 10
vcm_source vcm_drive 0 pwl(0 0 10n 0.6)
rcm vcm_drive vcm 10

* CLOCK
vclk_source clk_drive 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rclk clk_drive clk 50

* STAGE
xstage vinp vinn vrefp vrefn vrefp_lad vrefn_lad vcm clk pd cal
+ addr0 addr1 addr2 addr3 addr4 addr5 addr6 addr7 addr8 addr9 addr10 addr11 addr12 addr13 addr14 addr15
+ addr16 addr17 addr18 addr19 addr20 addr21 addr22 addr23 addr24 addr25 addr26 addr27 addr28 addr29 addr30 addr31
+ voutp voutn code0 code1 code2 vdda 0 tutsa_stage

* NEXT STAGE
* Its 0.8 pF sampling capacitors follow the output through its sampling switch in phi2. In phi1 the next
* stage amplifies, so each deck drives them to the opposite full-scale residue (next_drive_p, next_drive_n),
* and the OTA must take that charge back at every phi2. The switches run on the stage's own phases, as in a
* pipeline that shares its clock generator.
xnsp voutp xstage.phi2 nextp 0 sg13_lv_nmos w=16u l=0.5u ng=8
xnspp voutp xstage.phi2b nextp vdda sg13_lv_pmos w=32u l=0.13u ng=16
xnsn voutn xstage.phi2 nextn 0 sg13_lv_nmos w=16u l=0.5u ng=8
xnsnp voutn xstage.phi2b nextn vdda sg13_lv_pmos w=32u l=0.13u ng=16
xndp next_drive_p xstage.phi1 nextp 0 sg13_lv_nmos w=8u l=0.5u ng=4
xndpp next_drive_p xstage.phi1b nextp vdda sg13_lv_pmos w=16u l=0.13u ng=8
xndn next_drive_n xstage.phi1 nextn 0 sg13_lv_nmos w=8u l=0.5u ng=4
xndnp next_drive_n xstage.phi1b nextn vdda sg13_lv_pmos w=16u l=0.13u ng=8
xloadp nextp 0 cap_cmim w=23u l=23u
xloadn nextn 0 cap_cmim w=23u l=23u

* BACK-END LOGIC
xcode0 code0 0 cparasitic c=5f
xcode1 code1 0 cparasitic c=5f
xcode2 code2 0 cparasitic c=5f
