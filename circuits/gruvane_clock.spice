.subckt gruvane_clock clk trk trk_b hld eq strobe clk_enc pbias nbias vdd vss

* input buffer
xmi1p clk_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u
xmi1n clk_b clk vss vss sg13_lv_nmos w=2u l=0.13u
xmi2p clk_buf clk_b vdd vdd sg13_lv_pmos w=8u l=0.13u
xmi2n clk_buf clk_b vss vss sg13_lv_nmos w=4u l=0.13u

* hold stretch
* the falling edge is delayed by about 0.4 ns before it ends the hold and resets the comparators,
* so that the slowest decision lands before the next sample reaches the array
xmx1p clk_d1 clk_buf vdd vdd sg13_lv_pmos w=0.5u l=0.4u
xmx1n clk_d1 clk_buf vss vss sg13_lv_nmos w=0.3u l=0.4u
xmx1c vss clk_d1 vss vss sg13_lv_nmos w=0.5u l=0.4u
xmx2p clk_d2 clk_d1 vdd vdd sg13_lv_pmos w=0.5u l=0.4u
xmx2n clk_d2 clk_d1 vss vss sg13_lv_nmos w=0.3u l=0.4u
xmx3p clk_ext_b1 clk_buf vdd vdd sg13_lv_pmos w=4u l=0.13u
xmx3q clk_ext_b clk_d2 clk_ext_b1 vdd sg13_lv_pmos w=4u l=0.13u
xmx3n clk_ext_b clk_buf vss vss sg13_lv_nmos w=1u l=0.13u
xmx3m clk_ext_b clk_d2 vss vss sg13_lv_nmos w=1u l=0.13u
xmx4p clk_ext clk_ext_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmx4n clk_ext clk_ext_b vss vss sg13_lv_nmos w=2u l=0.13u

* non-overlapping track and hold phases
* each nor waits for the other phase to fall, so the follower pull-down never fights the input switch
xmt1 trk_n1 clk_ext vdd vdd sg13_lv_pmos w=4u l=0.13u
xmt2 trk_pre hld trk_n1 vdd sg13_lv_pmos w=4u l=0.13u
xmt3 trk_pre clk_ext vss vss sg13_lv_nmos w=1u l=0.13u
xmt4 trk_pre hld vss vss sg13_lv_nmos w=1u l=0.13u
xmh1 hld_n1 clk_ext_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmh2 hld_pre trk hld_n1 vdd sg13_lv_pmos w=4u l=0.13u
xmh3 hld_pre clk_ext_b vss vss sg13_lv_nmos w=1u l=0.13u
xmh4 hld_pre trk vss vss sg13_lv_nmos w=1u l=0.13u

* track drivers
* trk_b takes one weak stage against two for trk, so both edges land within 10 ps
xmt5p trk_x trk_pre vdd vdd sg13_lv_pmos w=3u l=0.13u
xmt5n trk_x trk_pre vss vss sg13_lv_nmos w=1.5u l=0.13u
xmt6p trk trk_x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmt6n trk trk_x vss vss sg13_lv_nmos w=6u l=0.13u
xmt7p trk_b trk_pre vdd vdd sg13_lv_pmos w=3u l=0.13u
xmt7n trk_b trk_pre vss vss sg13_lv_nmos w=1.5u l=0.13u

* hold driver
xmh5p hld_x hld_pre vdd vdd sg13_lv_pmos w=3u l=0.13u
xmh5n hld_x hld_pre vss vss sg13_lv_nmos w=1.5u l=0.13u
xmh6p hld hld_x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmh6n hld hld_x vss vss sg13_lv_nmos w=6u l=0.13u

* equaliser pulse
* eq closes the array's output equalisers for the first part of track, while the t/h slews to the
* new sample, and opens them early so that the array settles for the rest of track and the hold
* 0.25 um delay chain: the pulse ends about 0.55 ns into track at slow_cold, when the t/h has
* almost reached its new sample; the 0.4 um chain ended it 0.8 ns in and cost the array's settling
xmq1p trk_d1 trk vdd vdd sg13_lv_pmos w=0.5u l=0.25u
xmq1n trk_d1 trk vss vss sg13_lv_nmos w=0.3u l=0.25u
xmq2p trk_d2 trk_d1 vdd vdd sg13_lv_pmos w=0.5u l=0.25u
xmq2n trk_d2 trk_d1 vss vss sg13_lv_nmos w=0.3u l=0.25u
xmq3p trk_d3 trk_d2 vdd vdd sg13_lv_pmos w=0.5u l=0.25u
xmq3n trk_d3 trk_d2 vss vss sg13_lv_nmos w=0.3u l=0.25u
xmq4p eq_b trk vdd vdd sg13_lv_pmos w=6u l=0.13u
xmq4q eq_b trk_d3 vdd vdd sg13_lv_pmos w=6u l=0.13u
xmq4n eq_b trk eq_n1 vss sg13_lv_nmos w=6u l=0.13u
xmq4m eq_n1 trk_d3 vss vss sg13_lv_nmos w=6u l=0.13u
* 32/16 driver: 51 equalisers of both stages and their wiring, about 0.4 pF; the 8/4 driver of
* the one-stage array reached only 0.69 V within the pulse at slow_cold
xmq5p eq eq_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xmq5n eq eq_b vss vss sg13_lv_nmos w=16u l=0.13u ng=2

* strobe delay ramp
* the ramp is precharged to vdd while clk is low and discharged by a sink from nbias after the
* rising edge; the current falls at slow_cold, and the drop to the detector threshold shrinks with
* vdd - vtn, which holds the delay within the window over corners
xmrp ramp clk_ext vdd vdd sg13_lv_pmos w=2u l=0.13u
xmrs ramp clk_ext sink vss sg13_lv_nmos w=2u l=0.13u
* 20/0.5: about 20 uA at typical
xmrc sink nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=2
* 2.9/1.1: about 50 fF of gate, inverted over the whole ramp; the strobe comes late enough for the
* array to settle and early enough for the slowest decision before trk rises
xmrcap vss ramp vss vss sg13_lv_nmos w=2.9u l=1.1u

* threshold detector
* ratioed so that det trips a little above vtn; the feedback pmos snaps det high and must stay
* weaker than the detector nmos, or det cannot be pulled low again at slow_cold
xmdp det vss vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xmdf det st1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdn det ramp vss vss sg13_lv_nmos w=2u l=0.13u

* strobe tree for 31 comparators
xms1p st1 det vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xms1n st1 det vss vss sg13_lv_nmos w=1.5u l=0.13u
xms2p st2 st1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xms2n st2 st1 vss vss sg13_lv_nmos w=2u l=0.13u
xms3p st3 st2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xms3n st3 st2 vss vss sg13_lv_nmos w=8u l=0.13u
xms4p strobe st3 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8
xms4n strobe st3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4

* encoder clock
xme1p enc_x clk_buf vdd vdd sg13_lv_pmos w=2u l=0.13u
xme1n enc_x clk_buf vss vss sg13_lv_nmos w=1u l=0.13u
xme2p clk_enc enc_x vdd vdd sg13_lv_pmos w=8u l=0.13u
xme2n clk_enc enc_x vss vss sg13_lv_nmos w=4u l=0.13u

* wire loads
* strobe runs along the 31 comparators, the phases to the track-and-hold
xwstrobe strobe vss cparasitic c=80f
xwtrk trk vss cparasitic c=15f
xwtrkb trk_b vss cparasitic c=15f
xwhld hld vss cparasitic c=15f
xweq eq vss cparasitic c=40f
xwenc clk_enc vss cparasitic c=20f

.ends gruvane_clock
