.subckt ota inp inn outp outn cmc cal done ib vdd vss

* bias
xmb ib ib vdd vdd sg13_lv_pmos w=12.66u l=0.5u ng=2 $ 26.5 uA reference at typ, 15.6 uA at slow_cold, gm/id 11
xmt tail ib vdd vdd sg13_lv_pmos w=151.92u l=0.5u ng=24 $ 311 uA tail, twelve references
xmbs vsf ib vdd vdd sg13_lv_pmos w=12.66u l=0.5u ng=2 $ one reference into the sink reference
xmbn vcs ib vdd vdd sg13_lv_pmos w=12.66u l=0.5u ng=2 $ one reference into the nmos cascode bias stack
xnbs vsx vsf vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ sink reference, 3.4 uA/um at gm/id 15
xnbc vsf vcs vsx vss sg13_lv_nmos w=8u l=0.5u ng=2 $ holds xnbs at the fold voltage, as the sinks
xnbp vpc vsf vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ 30 uA out of the pmos cascode bias stack

* cascode bias stacks
xncb vcs vcs vcx vss sg13_lv_nmos w=16u l=0.5u ng=4 $ cascode density, 1.7 uA/um at gm/id 18
xncs vcx vcs vss vss sg13_lv_nmos w=1.15u l=0.7u $ in triode, fold nodes at 0.24 V at typ, 0.17 V at slow_cold, 0.30 V at ff 1.08 V 85 C
xpcb vpc vpc vpx vdd sg13_lv_pmos w=15u l=0.3u ng=3 $ cascode density, 2 uA/um at gm/id 13
xpcs vpx vpc vdd vdd sg13_lv_pmos w=2.6u l=0.6u $ in triode, 0.26 V under the load sources at typ

* input pair
xm1 fn inn tail vdd sg13_lv_pmos w=90u l=0.3u ng=18 $ 156 uA at gm/id 14, 1.7 uA/um
xm2 fp inp tail vdd sg13_lv_pmos w=90u l=0.3u ng=18 $ matches xm1

* fold sinks, a fixed part and a part set by the local common-mode loop
xm3 fn vsf vss vss sg13_lv_nmos w=40u l=0.5u ng=10 $ 141 uA, five sink references
xm4 fp vsf vss vss sg13_lv_nmos w=40u l=0.5u ng=10 $ matches xm3
xm3k fn vnd vss vss sg13_lv_nmos w=12u l=0.5u ng=6 $ 91 uA, three times xnd
xm4k fp vnd vss vss sg13_lv_nmos w=12u l=0.5u ng=6 $ matches xm3k

* cascodes and loads
xm3c xn vcs fn vss sg13_lv_nmos w=32u l=0.5u ng=8 $ 75 uA at gm/id 17
xm4c xp vcs fp vss sg13_lv_nmos w=32u l=0.5u ng=8 $ matches xm3c
xm9c xn vpc ln vdd sg13_lv_pmos w=30u l=0.3u ng=6 $ 75 uA at gm/id 12
xm10c xp vpc lp vdd sg13_lv_pmos w=30u l=0.3u ng=6 $ matches xm9c
xm9 ln ib vdd vdd sg13_lv_pmos w=37.98u l=0.5u ng=6 $ 75 uA, three references; cascode gm against the receive shelf
xm10 lp ib vdd vdd sg13_lv_pmos w=37.98u l=0.5u ng=6 $ matches xm9

* local common-mode loop, sensed at the second-stage gates
* with this loop open the rest is unstable through the tail's output conductance, so its return ratio starts at -180 deg
xmsa sd xp vss vss sg13_lv_nmos w=0.8u l=0.5u $ 14 uA at the second stage's density, sets its current
xmsb sd xn vss vss sg13_lv_nmos w=0.8u l=0.5u $ matches xmsa
xmsd sd sd vdd vdd sg13_lv_pmos w=6u l=0.2u $ 28 uA, short for a fast mirror
xmsm vnd sd vdd vdd sg13_lv_pmos w=6u l=0.2u $ mirrors xmsd
xnd vnx vnd vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 30 uA at gm/id 11
xndc vnd vcs vnx vss sg13_lv_nmos w=8u l=0.5u ng=2 $ holds xnd at the fold voltage

* second stage
xm5 outp xp vss vss sg13_lv_nmos w=32u l=0.5u ng=16 $ 580 uA at gm/id 7.7, forty sense devices; dense for gate voltage, cascode room at ff hot
xm6 outn xn vss vss sg13_lv_nmos w=32u l=0.5u ng=16 $ matches xm5
xm7 outp cmc vdd vdd sg13_lv_pmos w=230u l=0.5u ng=10 $ 580 uA plus 120 uA level shift, gm/id 9
xm8 outn cmc vdd vdd sg13_lv_pmos w=230u l=0.5u ng=10 $ matches xm7

* cascode compensation, switched part open in calibration
xccp outp fp cap_cmim w=13.9u l=13.9u $ 0.29 pF, 1.05 GHz gbw in calibration at typ, 790 MHz at the slow corners
xccn outn fn cap_cmim w=13.9u l=13.9u $ matches xccp
xcsp outp sp cap_cmim w=40u l=40u $ 2.4 pF, 125 MHz gbw in receive at typ, 94 to 165 MHz over corners
xcsn outn sn cap_cmim w=40u l=40u $ matches xcsp
xswp sp calb fp vss sg13_lv_nmos w=10u l=0.13u ng=2 $ at the fold node, 136 ohm at slow_cold
xswn sn calb fn vss sg13_lv_nmos w=10u l=0.13u ng=2 $ matches xswp
* the open plates float through the search, so in the catch-up slot they are shorted together.
* their common mode has held the fold voltage since the last receive, and the short leaves each
* plate near its fold node, so reconnection does not pull the search's output change through the pair
xhp sp done hm vss sg13_lv_nmos w=2u l=0.13u $ 6 ns with the plates, four of them in the slot
xhn hm cal sn vss sg13_lv_nmos w=2u l=0.13u $ series, off in receive, where it would short the fold nodes
xmci calb cal vss vss sg13_lv_nmos w=1u l=0.13u $ mode inverter
xmcp calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u $ mode inverter
.ends ota
