* Sequencer power gate

* delay stage, output rises about 10 ns after the input falls and falls at once
* Every device that is on in power-down is small, and the cap sits at 0 V there.
.subckt pg_dly_up an y vdd vss
XP y an vdd vdd sg13_lv_pmos w=0.3u l=4u $ 0.3/4 into XC sets the delay
XN y an vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, fast reset
XC vss y vss vss sg13_lv_nmos w=3u l=2u $ about 60 fF of gate
.ends

* AND with pg, held low while pg is low
* The output stage's pull-up is off in power-down, so it is long.
.subckt pg_and a pg y vdd vss
XPA yb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic, minimum
XPB yb pg vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic, minimum
XNA yb a ym vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair, stacked off in power-down
XNB ym pg vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2x for the series pair
XOP y yb vdd vdd sg13_lv_pmos w=1.2u l=0.2u $ L 0.2u leaks a quarter of minimum L for 0.7 of the drive
XON y yb vss vss sg13_lv_nmos w=0.6u l=0.13u $ holds the output low
.ends

.subckt pgate vdd vss en runq rdyq vddq rstn run rdy

* switch the rail on with en, off once pg has fallen
* The header gate falls through a 4 um long NMOS, so vddq ramps over about 40 ns and the
* supply sees no current step.
XHGA hga en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair of the NOR into the header gate
XHGB hg pg hga vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair of the NOR into the header gate
XHGS hg vdd hgs vss sg13_lv_nmos w=0.15u l=4u $ limits the pull-down, floats near vdd in power-down
XHGN hgs en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, off in power-down
XHGM hg pg vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, pulls hg fully low once pg is up
XHGC vdd hg vdd vdd sg13_lv_pmos w=4u l=4u $ about 160 fF of gate, sets the ramp with XHGS
XHDA hda hg vdd vdd sg13_lv_pmos w=4u l=0.2u $ stacked pair at L 0.2u leaks under 2 nA off
XHDB vddq hg hda vdd sg13_lv_pmos w=4u l=0.2u $ about 3 kOhm once on, recharges XVQA between clock edges
XHDC vddq hg vss vss sg13_lv_nmos w=0.3u l=0.13u $ discharges vddq while hg is high, so the rail is held at 0 V in power-down
XVQA vddq vss cap_cmim w=25u l=25u $ 0.94 pF, carries the edge charge of the sequencer
XVQB vddq vss cap_cmim w=25u l=25u $ as XVQA

* detect the rail at about 85 % of vdd
XOKP okb vddq vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak against the NMOS stack, sets the threshold
XOKA okb vddq oka vss sg13_lv_nmos w=0.3u l=0.13u $ stack of four moves the threshold up and leaks little
XOKB oka vddq okc vss sg13_lv_nmos w=0.3u l=0.13u $ stack of four
XOKC okc vddq okd vss sg13_lv_nmos w=0.3u l=0.13u $ stack of four
XOKD okd vddq vss vss sg13_lv_nmos w=0.3u l=0.13u $ stack of four
XOKQ ok okb vdd vdd sg13_lv_pmos w=0.3u l=0.3u $ L 0.3u because it is off in power-down
XOKN ok okb vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic, minimum

* delay en AND ok into pg
* Only PMOS devices set the delays, and every large gate sits at 0 V across its oxide in
* power-down. An NMOS that is on there leaks through its gate.
XE0P e0 en vdd vdd sg13_lv_pmos w=0.15u l=6u $ 0.15/6 into XE0C sets the pg fall delay
XE0Q e0 ok vdd vdd sg13_lv_pmos w=0.15u l=6u $ as XE0P
XE0N e0 en e0m vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, stacked off in power-down
XE0M e0m ok vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, stacked off in power-down
XE0C vdd e0 vdd vdd sg13_lv_pmos w=2u l=2u $ about 40 fF of gate
Xu1 e0 u1 vdd vss pg_dly_up
XD1P d1 u1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic, minimum
XD1N d1 u1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic, minimum
Xu2 d1 u2 vdd vss pg_dly_up
XSHP sh u2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ logic, minimum
XSHN sh u2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic, minimum

* buffer pg with a slow rise
* pg rises in a quiet stretch between clock edges, where the simulator takes its longest steps. A
* sharp edge there stopped ngspice at ss_cold and 0 C (doc/failures.md), so pg ramps over about 20 ns,
* which the sequencer's reset and the AND stages do not mind.
XPGP pg sh vdd vdd sg13_lv_pmos w=0.3u l=2u $ about 3 uA into XPGC at ss_cold
XPGN pg sh vss vss sg13_lv_nmos w=0.6u l=0.13u $ fast fall
XPGC pg vss cap_cmim w=8u l=8u $ about 100 fF

* hold the sequencer in reset and its outputs low until pg
Xrst en pg rstn vdd vss pg_and
Xrun runq pg run vdd vss pg_and
Xrdy rdyq pg rdy vdd vss pg_and
.ends
