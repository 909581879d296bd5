TUTSA array: top-plate parasitic capacitance of each side

* SUPPLIES AND CONTROLS
* Every unit on the feedback bus. The buses sit on vcm, so the unit capacitors and any top-to-bottom coupling
* count as signal and everything else on the top plate counts as parasitic.
vsupply vdda 0 {vdd}
vbus bus 0 0.6
xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topp topn bus bus bus bus bus bus bus bus vdda 0 tutsa_array

* TOP-PLATE DRIVE
* The plates are driven in antiphase, as the amplifier's differential error moves them, so the
* capacitance between them counts twice on each side.
vtopp topp 0 dc 0.6 ac 1
vtopn topn 0 dc 0.6 ac 1 180

* NOMINAL UNIT
* One unit capacitor of the same size on the same corner gives the sixteen units' share.
xunit unit 0 cap_cmim w=8.1u l=8.1u
vunit unit 0 dc 0.6 ac 1

.control
ac lin 1 1meg 1meg
let ctopp = -imag(i(vtopp)) / (2 * pi * 1e6)
let ctopn = imag(i(vtopn)) / (2 * pi * 1e6)
let cunit = -imag(i(vunit)) / (2 * pi * 1e6)
let top_parasitic_p_ff = 1e15 * (ctopp - 16 * cunit)
let top_parasitic_n_ff = 1e15 * (ctopn - 16 * cunit)
let top_parasitic_ff = (top_parasitic_p_ff gt top_parasitic_n_ff) * top_parasitic_p_ff + (top_parasitic_p_ff le top_parasitic_n_ff) * top_parasitic_n_ff
let unit_ff = 1e15 * cunit
print top_parasitic_p_ff top_parasitic_n_ff top_parasitic_ff unit_ff
.endc
.end
