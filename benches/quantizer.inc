.subckt tutsa_quantizer voutp voutn trig q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vth=0.6
* bench equipment standing in for the back-end, so behavioural sources are used

* TRACK AND HOLD
* The code is taken from a copy of the residue that follows the pins only while trig is high, and is sampled
* when trig falls. Bits computed from the pins themselves switched at every step of the settling and slowed
* the whole-stage run by half.
bdifference difference 0 v = v(voutp) - v(voutn)
strack difference held trig 0 track_switch
chold held 0 1p
.model track_switch sw(vt={vth} vh=0 ron=10 roff=1e12)

* CODE BITS
* Every bit computes the code from the held copy itself, because the floor of a solved node voltage can fall
* one short.
.func residue_code(x) = max(0, min(4095, floor((x + 0.5) * 4096)))
.func code_bit(x, weight) = floor(residue_code(x) / weight) - 2 * floor(residue_code(x) / (2 * weight))
bbit11 b11 0 v = code_bit(v(held), 2048)
bbit10 b10 0 v = code_bit(v(held), 1024)
bbit9 b9 0 v = code_bit(v(held), 512)
bbit8 b8 0 v = code_bit(v(held), 256)
bbit7 b7 0 v = code_bit(v(held), 128)
bbit6 b6 0 v = code_bit(v(held), 64)
bbit5 b5 0 v = code_bit(v(held), 32)
bbit4 b4 0 v = code_bit(v(held), 16)
bbit3 b3 0 v = code_bit(v(held), 8)
bbit2 b2 0 v = code_bit(v(held), 4)
bbit1 b1 0 v = code_bit(v(held), 2)
bbit0 b0 0 v = code_bit(v(held), 1)

* SAMPLE AND HOLD
abits [b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] code_bridge
atrig [trig] [track] trig_bridge
asample track strobe sample_edge
aq11 c11 strobe NULL NULL q11 NULL hold
aq10 c10 strobe NULL NULL q10 NULL hold
aq9 c9 strobe NULL NULL q9 NULL hold
aq8 c8 strobe NULL NULL q8 NULL hold
aq7 c7 strobe NULL NULL q7 NULL hold
aq6 c6 strobe NULL NULL q6 NULL hold
aq5 c5 strobe NULL NULL q5 NULL hold
aq4 c4 strobe NULL NULL q4 NULL hold
aq3 c3 strobe NULL NULL q3 NULL hold
aq2 c2 strobe NULL NULL q2 NULL hold
aq1 c1 strobe NULL NULL q1 NULL hold
aq0 c0 strobe NULL NULL q0 NULL hold

.model code_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model trig_bridge adc_bridge(in_low={vth} in_high={vth} rise_delay=10p fall_delay=10p)
.model sample_edge d_inverter(rise_delay=10p fall_delay=10p)
.model hold d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=10p fall_delay=10p)
.ends tutsa_quantizer
