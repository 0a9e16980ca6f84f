.subckt bbpd vdd vss ref div early

* INPUT STAGES
Nref_first_p ref_bar ref vdd vdd pmos_rvt l=20n nfin=2 $ light load on the reference net
Nref_first_n ref_bar ref vss vss nmos_rvt l=20n nfin=2 $ light load on the reference net
Nref_second_p ref_in ref_bar vdd vdd pmos_rvt l=20n nfin=3 $ sharp edge into the arbiter
Nref_second_n ref_in ref_bar vss vss nmos_rvt l=20n nfin=3 $ sharp edge into the arbiter
Ndiv_first_p div_bar div vdd vdd pmos_rvt l=20n nfin=2 $ same as the reference stage
Ndiv_first_n div_bar div vss vss nmos_rvt l=20n nfin=2 $ same as the reference stage
Ndiv_second_p div_in div_bar vdd vdd pmos_rvt l=20n nfin=3 $ same as the reference stage
Ndiv_second_n div_in div_bar vss vss nmos_rvt l=20n nfin=3 $ same as the reference stage

* ARBITER
* Cross-coupled NAND gates: the input that rises first pulls its own node low and holds the other node high for
* as long as it stays high.
Narb_ref_in_p ref_wins_n ref_in vdd vdd pmos_rvt l=20n nfin=2 $ pull-up of the NAND
Narb_ref_fb_p ref_wins_n div_wins_n vdd vdd pmos_rvt l=20n nfin=2 $ pull-up of the NAND
Narb_ref_in_n ref_wins_n ref_in arb_ref_foot vss nmos_rvt l=20n nfin=3 $ input next to the output, fastest grant
Narb_ref_fb_n arb_ref_foot div_wins_n vss vss nmos_rvt l=20n nfin=3 $ series with the input device
Narb_div_in_p div_wins_n div_in vdd vdd pmos_rvt l=20n nfin=2 $ mirror of the reference side
Narb_div_fb_p div_wins_n ref_wins_n vdd vdd pmos_rvt l=20n nfin=2 $ mirror of the reference side
Narb_div_in_n div_wins_n div_in arb_div_foot vss nmos_rvt l=20n nfin=3 $ mirror of the reference side
Narb_div_fb_n arb_div_foot ref_wins_n vss vss nmos_rvt l=20n nfin=3 $ mirror of the reference side

* METASTABILITY FILTER
* A grant rises only when its node lies a threshold below the other, so a tie that has not yet resolved grants
* neither side.
Nfilter_ref_p ref_grant ref_wins_n div_wins_n vdd pmos_rvt l=20n nfin=1 $ drives only the latch stack gates
Nfilter_ref_n ref_grant ref_wins_n vss vss nmos_rvt l=20n nfin=1 $ drives only the latch stack gates
Nfilter_div_p div_grant div_wins_n ref_wins_n vdd pmos_rvt l=20n nfin=1 $ mirror of the reference side
Nfilter_div_n div_grant div_wins_n vss vss nmos_rvt l=20n nfin=1 $ mirror of the reference side

* CAPTURE WINDOW
* The window opens when both inputs are high and closes a few gate delays later. The first input to fall hands
* the grant to the other while it is still high, so the latch must be shut long before either falls. Two NAND
* gates with the inputs in swapped stack order share one output, so ref_in and div_in carry equal loads.
Nboth_a_ref_p both_n ref_in vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nboth_a_div_p both_n div_in vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nboth_a_ref_n both_n ref_in both_a_foot vss nmos_rvt l=20n nfin=1 $ ref_in next to the output
Nboth_a_div_n both_a_foot div_in vss vss nmos_rvt l=20n nfin=1 $ series pair
Nboth_b_div_p both_n div_in vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nboth_b_ref_p both_n ref_in vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nboth_b_div_n both_n div_in both_b_foot vss nmos_rvt l=20n nfin=1 $ div_in next to the output
Nboth_b_ref_n both_b_foot ref_in vss vss nmos_rvt l=20n nfin=1 $ series pair
Ndelay1_p delay1 both_n vdd vdd pmos_rvt l=50n nfin=1 $ long channel, the chain sets the window
Ndelay1_n delay1 both_n vss vss nmos_rvt l=50n nfin=1 $ long channel, the chain sets the window
Ndelay2_p delay2 delay1 vdd vdd pmos_rvt l=50n nfin=1 $ long channel
Ndelay2_n delay2 delay1 vss vss nmos_rvt l=50n nfin=1 $ long channel
Ndelay3_p delay3 delay2 vdd vdd pmos_rvt l=50n nfin=1 $ long channel
Ndelay3_n delay3 delay2 vss vss nmos_rvt l=50n nfin=1 $ long channel
Ndelay4_p delay4 delay3 vdd vdd pmos_rvt l=50n nfin=1 $ long channel
Ndelay4_n delay4 delay3 vss vss nmos_rvt l=50n nfin=1 $ long channel
Ndelay5_p both_late delay4 vdd vdd pmos_rvt l=50n nfin=1 $ long channel
Ndelay5_n both_late delay4 vss vss nmos_rvt l=50n nfin=1 $ long channel
Nwindow_a_p window_top both_n vdd vdd pmos_rvt l=20n nfin=2 $ NOR pull-up, two in series
Nwindow_b_p window both_late window_top vdd pmos_rvt l=20n nfin=2 $ NOR pull-up, two in series
Nwindow_a_n window both_n vss vss nmos_rvt l=20n nfin=1 $ NOR pull-down
Nwindow_b_n window both_late vss vss nmos_rvt l=20n nfin=1 $ NOR pull-down

* DECISION LATCH
* The granted side sets a NAND latch while the window is open. Outside the window the latch holds the last decision,
* so the grant that changes hands as the inputs fall never reaches the retiming flop.
Nset_ref_grant_p set_ref_n ref_grant vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nset_ref_window_p set_ref_n window vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nset_ref_grant_n set_ref_n ref_grant set_ref_foot vss nmos_rvt l=20n nfin=2 $ series pair, sets within the window
Nset_ref_window_n set_ref_foot window vss vss nmos_rvt l=20n nfin=2 $ series pair, sets within the window
Nset_div_grant_p set_div_n div_grant vdd vdd pmos_rvt l=20n nfin=1 $ mirror of the reference side
Nset_div_window_p set_div_n window vdd vdd pmos_rvt l=20n nfin=1 $ mirror of the reference side
Nset_div_grant_n set_div_n div_grant set_div_foot vss nmos_rvt l=20n nfin=2 $ mirror of the reference side
Nset_div_window_n set_div_foot window vss vss nmos_rvt l=20n nfin=2 $ mirror of the reference side
Nled_set_p ref_led set_ref_n vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND, drives the retiming flop input
Nled_hold_p ref_led ref_led_n vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND
Nled_set_n ref_led set_ref_n led_foot vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_hold_n led_foot ref_led_n vss vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_n_set_p ref_led_n set_div_n vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND, same size as its partner
Nled_n_hold_p ref_led_n ref_led vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND
Nled_n_set_n ref_led_n set_div_n led_n_foot vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_n_hold_n led_n_foot ref_led vss vss nmos_rvt l=20n nfin=2 $ latch NAND

* RETIMING CLOCK
* ref_clock is taken from the port by its own inverter, and div drives an identical inverter into an equal gate
* load, so both ports see the same load.
Nclock_p ref_clock ref vdd vdd pmos_rvt l=20n nfin=2 $ drives four clock gates of the retiming flop
Nclock_n ref_clock ref vss vss nmos_rvt l=20n nfin=2 $ drives four clock gates of the retiming flop
Ndummy_p dummy_clock div vdd vdd pmos_rvt l=20n nfin=2 $ matches the reference port load
Ndummy_n dummy_clock div vss vss nmos_rvt l=20n nfin=2 $ matches the reference port load
Ndummy_load_p vdd dummy_clock vdd vdd pmos_rvt l=20n nfin=4 $ gate load of the flop's two clocked p devices
Ndummy_load_n vss dummy_clock vss vss nmos_rvt l=20n nfin=4 $ gate load of the flop's two clocked n devices

* RETIMING FLOP ON REF FALLING
Nretime_top_p retime_top ref_led vdd vdd pmos_rvt l=20n nfin=2 $ minimum useful size, two nanoseconds to settle
Nretime_first_p retime_first ref_clock retime_top vdd pmos_rvt l=20n nfin=2 $ series with the data device
Nretime_first_n retime_first ref_led vss vss nmos_rvt l=20n nfin=2 $ minimum useful size
Nretime_second_p retime_second ref_clock vdd vdd pmos_rvt l=20n nfin=2 $ minimum useful size
Nretime_second_n retime_second retime_first retime_foot2 vss nmos_rvt l=20n nfin=2 $ minimum useful size
Nretime_foot2_n retime_foot2 ref_clock vss vss nmos_rvt l=20n nfin=2 $ minimum useful size
Nretime_out_p retimed retime_second vdd vdd pmos_rvt l=20n nfin=2 $ drives one inverter
Nretime_out_n retimed ref_clock retime_foot3 vss nmos_rvt l=20n nfin=2 $ drives one inverter
Nretime_foot3_n retime_foot3 retime_second vss vss nmos_rvt l=20n nfin=2 $ drives one inverter

* OUTPUT DRIVER
Nlate_p late retimed vdd vdd pmos_rvt l=20n nfin=2 $ restores a static level while the retiming flop holds
Nlate_n late retimed vss vss nmos_rvt l=20n nfin=2 $ restores a static level while the retiming flop holds
Nearly_p early late vdd vdd pmos_rvt l=20n nfin=3 $ drives the logic flop input and its wire
Nearly_n early late vss vss nmos_rvt l=20n nfin=3 $ drives the logic flop input and its wire

* WIRE LOAD
C1 ref_bar vss {0.15f*wfac*cfac}
C2 ref_in vss {0.15f*wfac*cfac}
C3 div_bar vss {0.15f*wfac*cfac}
C4 div_in vss {0.15f*wfac*cfac}
C5 ref_wins_n vss {0.15f*wfac*cfac}
C6 div_wins_n vss {0.15f*wfac*cfac}
C7 arb_ref_foot vss {0.15f*wfac*cfac}
C8 arb_div_foot vss {0.15f*wfac*cfac}
C9 ref_grant vss {0.15f*wfac*cfac}
C10 div_grant vss {0.15f*wfac*cfac}
C11 both_n vss {0.15f*wfac*cfac}
C12 both_a_foot vss {0.15f*wfac*cfac}
C13 both_b_foot vss {0.15f*wfac*cfac}
C14 delay1 vss {0.15f*wfac*cfac}
C15 delay2 vss {0.15f*wfac*cfac}
C16 delay3 vss {0.15f*wfac*cfac}
C17 delay4 vss {0.15f*wfac*cfac}
C18 both_late vss {0.15f*wfac*cfac}
C19 window_top vss {0.15f*wfac*cfac}
C20 window vss {0.15f*wfac*cfac}
C21 set_ref_n vss {0.15f*wfac*cfac}
C22 set_div_n vss {0.15f*wfac*cfac}
C23 ref_led vss {0.15f*wfac*cfac}
C24 ref_led_n vss {0.15f*wfac*cfac}
C25 ref_clock vss {0.15f*wfac*cfac}
C26 dummy_clock vss {0.15f*wfac*cfac}
C27 retime_top vss {0.15f*wfac*cfac}
C28 retime_first vss {0.15f*wfac*cfac}
C29 retime_second vss {0.15f*wfac*cfac}
C30 retime_foot2 vss {0.15f*wfac*cfac}
C31 retime_foot3 vss {0.15f*wfac*cfac}
C32 retimed vss {0.15f*wfac*cfac}
C33 late vss {0.15f*wfac*cfac}
C34 set_ref_foot vss {0.15f*wfac*cfac}
C35 set_div_foot vss {0.15f*wfac*cfac}
C36 led_foot vss {0.15f*wfac*cfac}
C37 led_n_foot vss {0.15f*wfac*cfac}
.ends bbpd
