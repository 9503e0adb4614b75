.subckt jw_ringctl q0 q1 q2 sync cm_trk d0 d0b d1 d1b dd ddb run halt cm cmb vdd vss

* RUN AND HALT
* halt drives four clear inputs; run drives eight level gates and a set input
xp1 halt sync vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1 halt sync vss vss sg13_lv_nmos w=2u l=0.13u
xp2 run halt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xn2 run halt vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* STAGE 0 INPUT
* d0 = not((q0 or q1 or q2) and sync) refills a zero-hot ring. While halted it
* agrees with the reset state, so a release inside the high clock phase never
* flips a stage. One gate, so that a rising q0 reaches stage 0 in time at
* ss_cold; the PMOS stack is doubled. Stages 0 and 1 take sync ahead of the run
* buffers, so the first ring step follows it by one edge at ss_cold too.
xn3a d3 q0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xn3b d3 q1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xn3c d3 q2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xn3d d0 sync d3 vss sg13_lv_nmos w=2u l=0.13u
xp3a d31 q0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp3b d32 q1 d31 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp3c d0 q2 d32 vdd sg13_lv_pmos w=3u l=0.13u ng=2
xp3d d0 sync vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4 d0b d0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn4 d0b d0 vss vss sg13_lv_nmos w=0.7u l=0.13u

* STAGE 1 INPUT
* d1 = q0 and sync, low while halted for the same reason; light loads
xp5a d1b q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp5b d1b sync vdd vdd sg13_lv_pmos w=1u l=0.13u
xn5a d1b q0 d5 vss sg13_lv_nmos w=1u l=0.13u
xn5b d5 sync vss vss sg13_lv_nmos w=1u l=0.13u
xp6 d1 d1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6 d1 d1b vss vss sg13_lv_nmos w=0.5u l=0.13u

* WORD CLOCK INPUT
* dd = q1 or q2, so the word clock flop is high in slots 2 and 3; light loads
xp7a dd1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp7b ddb q2 dd1 vdd sg13_lv_pmos w=2u l=0.13u
xn7a ddb q1 vss vss sg13_lv_nmos w=0.7u l=0.13u
xn7b ddb q2 vss vss sg13_lv_nmos w=0.7u l=0.13u
xp8 dd ddb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn8 dd ddb vss vss sg13_lv_nmos w=0.7u l=0.13u

* COMMON-MODE TRACK
* cm follows the sequencer's cm_trk, which is high for one clk500 cycle after rc_run
* rises and low whenever en is. cmb feeds one clock gate NAND and the cm driver (about
* 18 um); cm drives four pulse gates (22 um).
* 2u and 1u for cmb's 18 um; cm_trk comes from one of the sequencer's flip-flops
xp9 cmb cm_trk vdd vdd sg13_lv_pmos w=2u l=0.13u
xn9 cmb cm_trk vss vss sg13_lv_nmos w=1u l=0.13u
xp10 cm cmb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn10 cm cmb vss vss sg13_lv_nmos w=2u l=0.13u

.ends jw_ringctl
