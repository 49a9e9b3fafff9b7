* cmos_deser18: 1:8 deserialiser, 2 Gb/s in, 250 Mb/s out
.subckt cmos_deser18 din clk2g clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* input stage (cmos_deser18_input holds the same devices)
xdin dinb din vss vss sg13_lv_nmos w=0.5u l=0.13u  $ one flop input: lightest load on the converter
xdip dinb din vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xcin ckd clk2g vss vss sg13_lv_nmos w=3u l=0.13u  $ the clk2g load of the static cell that the converter was sized for
xcip ckd clk2g vdd vdd sg13_lv_pmos w=6.6u l=0.13u

* shift clock
* The shift register runs two inverters behind ckd, so its outputs move after the word
* latches, which close from h on ckd, have shut (42 ps before the ckf edge at slow).
xckn ck ckd vss vss sg13_lv_nmos w=2.5u l=0.13u  $ taper of 2 into ckf
xckp ck ckd vdd vdd sg13_lv_pmos w=5.5u l=0.13u
xcfn ckf ck vss vss sg13_lv_nmos w=5u l=0.13u  $ eight flops (17.6 um of clock gate) and 20 fF of wire
xcfp ckf ck vdd vdd sg13_lv_pmos w=11u l=0.13u
xcw1 ckd vss cparasitic c=5f
xcw2 ckf vss cparasitic c=20f

* shift register
* Dynamic single-phase flops on the rising edge of ckf (the falling edge of clk2g). Every
* flop inverts, so r0, r2, r4, r6 hold the bits as sent and r1, r3, r5, r7 inverted.
* Their outputs float while ckf is low, so only gates may read them.
* s0
xs01 s0_p dinb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ input pair, as in every flop here
xs02 s0_a ckf s0_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs03 s0_a dinb vss vss sg13_lv_nmos w=0.3u l=0.13u
xs04 s0_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ precharge, small: a slow one lets the output hold as ckf falls
xs05 s0_b s0_a s0_n vss sg13_lv_nmos w=1.0u l=0.13u  $ evaluate: a fast fall of b keeps the dip of a high output short
xs06 s0_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs07 r0 s0_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ output: next flop and a latch input
xs08 r0 ckf s0_m vss sg13_lv_nmos w=0.4u l=0.13u
xs09 s0_m s0_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s1
xs11 s1_p r0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs12 s1_a ckf s1_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs13 s1_a r0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs14 s1_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs15 s1_b s1_a s1_n vss sg13_lv_nmos w=1.0u l=0.13u
xs16 s1_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs17 r1 s1_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs18 r1 ckf s1_m vss sg13_lv_nmos w=0.4u l=0.13u
xs19 s1_m s1_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s2
xs21 s2_p r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs22 s2_a ckf s2_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs23 s2_a r1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs24 s2_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs25 s2_b s2_a s2_n vss sg13_lv_nmos w=1.0u l=0.13u
xs26 s2_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs27 r2 s2_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs28 r2 ckf s2_m vss sg13_lv_nmos w=0.4u l=0.13u
xs29 s2_m s2_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s3
xs31 s3_p r2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs32 s3_a ckf s3_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs33 s3_a r2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs34 s3_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs35 s3_b s3_a s3_n vss sg13_lv_nmos w=1.0u l=0.13u
xs36 s3_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs37 r3 s3_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs38 r3 ckf s3_m vss sg13_lv_nmos w=0.4u l=0.13u
xs39 s3_m s3_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s4
xs41 s4_p r3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs42 s4_a ckf s4_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs43 s4_a r3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs44 s4_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs45 s4_b s4_a s4_n vss sg13_lv_nmos w=1.0u l=0.13u
xs46 s4_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs47 r4 s4_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs48 r4 ckf s4_m vss sg13_lv_nmos w=0.4u l=0.13u
xs49 s4_m s4_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s5
xs51 s5_p r4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs52 s5_a ckf s5_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs53 s5_a r4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs54 s5_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs55 s5_b s5_a s5_n vss sg13_lv_nmos w=1.0u l=0.13u
xs56 s5_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs57 r5 s5_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs58 r5 ckf s5_m vss sg13_lv_nmos w=0.4u l=0.13u
xs59 s5_m s5_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s6
xs61 s6_p r5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs62 s6_a ckf s6_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs63 s6_a r5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs64 s6_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs65 s6_b s6_a s6_n vss sg13_lv_nmos w=1.0u l=0.13u
xs66 s6_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs67 r6 s6_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs68 r6 ckf s6_m vss sg13_lv_nmos w=0.4u l=0.13u
xs69 s6_m s6_b vss vss sg13_lv_nmos w=0.4u l=0.13u
* s7
xs71 s7_p r6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs72 s7_a ckf s7_p vdd sg13_lv_pmos w=0.6u l=0.13u
xs73 s7_a r6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs74 s7_b ckf vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xs75 s7_b s7_a s7_n vss sg13_lv_nmos w=1.0u l=0.13u
xs76 s7_n ckf vss vss sg13_lv_nmos w=1.0u l=0.13u
xs77 r7 s7_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs78 r7 ckf s7_m vss sg13_lv_nmos w=0.4u l=0.13u
xs79 s7_m s7_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* word window
* pb samples clk250 on each rising edge of ckd, and an inverter gives the static p that the
* nand and h read. h takes p on the falling edge, so (p and h) is true from the first edge
* that sees clk250 low until about half a period later. The latches open as the shift
* register settles on that edge and shut before its next move, which comes through two
* more inverters.
xwin ckw clk250 vss vss sg13_lv_nmos w=1.0u l=0.13u  $ one gate on the shared clk250 line
xwip ckw clk250 vdd vdd sg13_lv_pmos w=2.2u l=0.13u
* pb = clk250 at the edge, read from ckw with no second inverter: 98 ps of setup at slow
xp1 p_p ckw vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as a shift flop
xp2 p_a ckd p_p vdd sg13_lv_pmos w=0.6u l=0.13u
xp3 p_a ckw vss vss sg13_lv_nmos w=0.3u l=0.13u
xp4 p_b ckd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp5 p_b p_a p_n vss sg13_lv_nmos w=1.0u l=0.13u
xp6 p_n ckd vss vss sg13_lv_nmos w=1.0u l=0.13u
xp7 pb p_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp8 pb ckd p_m vss sg13_lv_nmos w=0.6u l=0.13u  $ the falling pb opens the window, against the keeper
xp9 p_m p_b vss vss sg13_lv_nmos w=0.6u l=0.13u
* p, static
* The nand used to read the floating flop output, and as h shut the window the nand's
* channel lifted it to 1.75 V at fast. The nand now reads an inverter, and a weak keeper
* holds pb between clock edges (at most 1.31 V in the testbench).
xpi p pb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ nand and h
xpj p pb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpk pb p vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ keeper, weak
xpl pb p vss vss sg13_lv_nmos w=0.15u l=0.13u
* h = not p at the falling edge of ckd, the same flop with n and p exchanged
* pb holds still while ckd is low, so h evaluates from it directly and needs no input
* stage; that shuts the window 31 ps ahead of the next ckf edge at slow. The clocked
* device sits next to each output, so h floats alone while ckd is high.
xh4 h_b ckd vss vss sg13_lv_nmos w=0.3u l=0.13u  $ predischarge, small
xh5 h_y pb vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ evaluate through two pmos: twice the width of the n flop's pair
xh6 h_b ckd h_y vdd sg13_lv_pmos w=1.5u l=0.13u
xh7 h h_b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ output: one nand input
xh8 h_z h_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xh9 h ckd h_z vdd sg13_lv_pmos w=1.0u l=0.13u

* enable
* A small nand keeps the enable edges from coupling back into h while it floats; h is the
* lower device of the stack for the same reason.
xe1 wb p e_s vss sg13_lv_nmos w=1.2u l=0.13u  $ stack of two: 0.6 um matches a 0.3 um inverter
xe2 e_s h vss vss sg13_lv_nmos w=1.2u l=0.13u
xe3 wb p vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xe4 wb h vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xe5 en wb vss vss sg13_lv_nmos w=2.0u l=0.13u  $ eight latch nmos gates, 4 um
xe6 en wb vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xe7 enb en vss vss sg13_lv_nmos w=2.5u l=0.13u  $ eight latch pmos gates, 8 um
xe8 enb en vdd vdd sg13_lv_pmos w=5.0u l=0.13u

* word latches, static
* Each reads its shift flop through the gates of a clocked inverter, so the flop's
* floating output is never loaded. q0 takes r7, the oldest bit. Latches of inverted
* flops (q0, q2, q4, q6) add one inverter ahead of the output driver.
* q0
xw01 w0_p r7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ clocked inverter: gates only on the floating flop output
xw02 x0 enb w0_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw03 x0 en w0_n vss sg13_lv_nmos w=0.5u l=0.13u
xw04 w0_n r7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw05 y0 x0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ restores the polarity
xw06 y0 x0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw07 x0 y0 vss vss sg13_lv_nmos w=0.15u l=0.39u  $ keeper, weak
xw08 x0 y0 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw09 q0 y0 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ output: logic input and route, 10 fF
xw010 q0 y0 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq0 q0 vss cparasitic c=5f
* q1
xw11 w1_p r6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u  $ clocked inverter: gates only on the floating flop output
xw12 x1 enb w1_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw13 x1 en w1_n vss sg13_lv_nmos w=0.5u l=0.13u
xw14 w1_n r6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw17 x1 q1 vss vss sg13_lv_nmos w=0.15u l=0.39u  $ keeper, weak
xw18 x1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw19 q1 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ output: logic input and route, 10 fF
xw110 q1 x1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq1 q1 vss cparasitic c=5f
* q2
xw21 w2_p r5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw22 x2 enb w2_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw23 x2 en w2_n vss sg13_lv_nmos w=0.5u l=0.13u
xw24 w2_n r5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw25 y2 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xw26 y2 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw27 x2 y2 vss vss sg13_lv_nmos w=0.15u l=0.39u
xw28 x2 y2 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw29 q2 y2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xw210 q2 y2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq2 q2 vss cparasitic c=5f
* q3
xw31 w3_p r4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw32 x3 enb w3_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw33 x3 en w3_n vss sg13_lv_nmos w=0.5u l=0.13u
xw34 w3_n r4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw37 x3 q3 vss vss sg13_lv_nmos w=0.15u l=0.39u
xw38 x3 q3 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw39 q3 x3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xw310 q3 x3 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq3 q3 vss cparasitic c=5f
* q4
xw41 w4_p r3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw42 x4 enb w4_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw43 x4 en w4_n vss sg13_lv_nmos w=0.5u l=0.13u
xw44 w4_n r3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw45 y4 x4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xw46 y4 x4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw47 x4 y4 vss vss sg13_lv_nmos w=0.15u l=0.39u
xw48 x4 y4 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw49 q4 y4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xw410 q4 y4 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq4 q4 vss cparasitic c=5f
* q5
xw51 w5_p r2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw52 x5 enb w5_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw53 x5 en w5_n vss sg13_lv_nmos w=0.5u l=0.13u
xw54 w5_n r2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw57 x5 q5 vss vss sg13_lv_nmos w=0.15u l=0.39u
xw58 x5 q5 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw59 q5 x5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xw510 q5 x5 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq5 q5 vss cparasitic c=5f
* q6
xw61 w6_p r1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw62 x6 enb w6_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw63 x6 en w6_n vss sg13_lv_nmos w=0.5u l=0.13u
xw64 w6_n r1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw65 y6 x6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xw66 y6 x6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw67 x6 y6 vss vss sg13_lv_nmos w=0.15u l=0.39u
xw68 x6 y6 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw69 q6 y6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xw610 q6 y6 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq6 q6 vss cparasitic c=5f
* q7
xw71 w7_p r0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xw72 x7 enb w7_p vdd sg13_lv_pmos w=1.0u l=0.13u
xw73 x7 en w7_n vss sg13_lv_nmos w=0.5u l=0.13u
xw74 w7_n r0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw77 x7 q7 vss vss sg13_lv_nmos w=0.15u l=0.39u
xw78 x7 q7 vdd vdd sg13_lv_pmos w=0.15u l=0.39u
xw79 q7 x7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xw710 q7 x7 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xcq7 q7 vss cparasitic c=5f
.ends cmos_deser18
