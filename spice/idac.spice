* idac
.subckt idac vgp vgn sign m5 m4 m3 m2 m1 m0 done irefn irefp ncas vdd vss

* reference diodes, 18 half-unit fingers each
xrefn dn irefn vss vss sg13_lv_nmos w=18u l=2u ng=18         $ 18 half-unit fingers like the array cells
xcasn irefn ncas dn vss sg13_lv_nmos w=10u l=0.5u ng=4        $ gm/id 17, holds the reference drain near the array drains, 0.2 vdd
xrefp irefp irefp vdd vdd sg13_lv_pmos w=18.18u l=2u ng=18   $ fingers 1 percent wider than the array cells, whose drains sit lower
xcdn irefn vss cap_cmim w=50u l=50u                          $ 3.75 pF holds the mirror gate above 10 MHz
xcdp irefp vdd cap_cmim w=50u l=50u                          $ 3.75 pF holds the mirror gate above 10 MHz

* Every bit's cells are split into halves. The fixed halves below are wired to the summing nodes,
* and an idle bit sends its steered pmos half to sumn and its nmos half to sump, where they cancel
* the fixed halves, so its drains never move and it adds no differential current.
* fixed halves
xpf pf irefp vdd vdd sg13_lv_pmos w=63u l=2u ng=63           $ 63 half-unit fingers, one half of every bit
xnf nf irefn vss vss sg13_lv_nmos w=64u l=2u ng=64           $ 64 half-unit fingers, one half of every bit and the half unit's sink
xspf pf vdd sump vss sg13_lv_nmos w=9.45u l=0.13u ng=8       $ always on, 63 minimum switch cells for the bit switches' drop
xsnf sumn vdd nf vss sg13_lv_nmos w=9.6u l=0.13u ng=8        $ always on, 64 minimum switch cells for the bit switches' drop

* sign cross-switch
xsgn signb sign vss vss sg13_lv_nmos w=1u l=0.13u            $ logic, drives two 8 um switch gates
xsgp signb sign vdd vdd sg13_lv_pmos w=2u l=0.13u            $ twice the nmos for a mid-rail threshold
xxpp sump sign vgp vss sg13_lv_nmos w=8u l=0.13u ng=4        $ 27 mV at 117 uA at slow_cold keeps the cells saturated; wider loads vgp
xxnn vgn sign sumn vss sg13_lv_nmos w=8u l=0.13u ng=4        $ matches xxpp
xxpn sump signb vgn vss sg13_lv_nmos w=8u l=0.13u ng=4       $ matches xxpp
xxnp vgp signb sumn vss sg13_lv_nmos w=8u l=0.13u ng=4       $ matches xxpp

* Standing half unit, on with the final code. Its sink is part of xnf, which its source cancels
* at sumn until done.
xdn doneb done vss vss sg13_lv_nmos w=0.5u l=0.13u           $ logic
xdp doneb done vdd vdd sg13_lv_pmos w=1u l=0.13u             $ twice the nmos for a mid-rail threshold
xph ph irefp vdd vdd sg13_lv_pmos w=1u l=2u                  $ one half-unit finger, with its sink in xnf half an lsb
xshp ph done sump vss sg13_lv_nmos w=0.15u l=0.13u           $ one minimum switch cell, equal drop per half unit
xshn ph doneb sumn vss sg13_lv_nmos w=0.15u l=0.13u          $ one minimum switch cell, equal drop per half unit

* bit 0
xi0n mb0 m0 vss vss sg13_lv_nmos w=0.5u l=0.13u              $ logic, edges well under 1 ns
xi0p mb0 m0 vdd vdd sg13_lv_pmos w=1u l=0.13u                $ twice the nmos for a mid-rail threshold
xp0 p0 irefp vdd vdd sg13_lv_pmos w=1u l=2u                  $ one half-unit finger
xn0 n0 irefn vss vss sg13_lv_nmos w=1u l=2u                  $ one half-unit finger
xs0pp p0 m0 sump vss sg13_lv_nmos w=0.15u l=0.13u            $ one minimum switch cell, equal drop per half unit
xs0pn p0 mb0 sumn vss sg13_lv_nmos w=0.15u l=0.13u           $ one minimum switch cell, equal drop per half unit
xs0nn sumn m0 n0 vss sg13_lv_nmos w=0.15u l=0.13u            $ one minimum switch cell, equal drop per half unit
xs0np sump mb0 n0 vss sg13_lv_nmos w=0.15u l=0.13u           $ one minimum switch cell, equal drop per half unit

* bit 1
xi1n mb1 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u              $ logic, edges well under 1 ns
xi1p mb1 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u                $ twice the nmos for a mid-rail threshold
xp1 p1 irefp vdd vdd sg13_lv_pmos w=2u l=2u ng=2             $ 2 half-unit fingers
xn1 n1 irefn vss vss sg13_lv_nmos w=2u l=2u ng=2             $ 2 half-unit fingers
xs1pp p1 m1 sump vss sg13_lv_nmos w=0.3u l=0.13u             $ 2 minimum switch cells, equal drop per half unit
xs1pn p1 mb1 sumn vss sg13_lv_nmos w=0.3u l=0.13u            $ 2 minimum switch cells, equal drop per half unit
xs1nn sumn m1 n1 vss sg13_lv_nmos w=0.3u l=0.13u             $ 2 minimum switch cells, equal drop per half unit
xs1np sump mb1 n1 vss sg13_lv_nmos w=0.3u l=0.13u            $ 2 minimum switch cells, equal drop per half unit

* bit 2
xi2n mb2 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u              $ logic, edges well under 1 ns
xi2p mb2 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u                $ twice the nmos for a mid-rail threshold
xp2 p2 irefp vdd vdd sg13_lv_pmos w=4u l=2u ng=4             $ 4 half-unit fingers
xn2 n2 irefn vss vss sg13_lv_nmos w=4u l=2u ng=4             $ 4 half-unit fingers
xs2pp p2 m2 sump vss sg13_lv_nmos w=0.6u l=0.13u             $ 4 minimum switch cells, equal drop per half unit
xs2pn p2 mb2 sumn vss sg13_lv_nmos w=0.6u l=0.13u            $ 4 minimum switch cells, equal drop per half unit
xs2nn sumn m2 n2 vss sg13_lv_nmos w=0.6u l=0.13u             $ 4 minimum switch cells, equal drop per half unit
xs2np sump mb2 n2 vss sg13_lv_nmos w=0.6u l=0.13u            $ 4 minimum switch cells, equal drop per half unit

* bit 3
xi3n mb3 m3 vss vss sg13_lv_nmos w=0.5u l=0.13u              $ logic, edges well under 1 ns
xi3p mb3 m3 vdd vdd sg13_lv_pmos w=1u l=0.13u                $ twice the nmos for a mid-rail threshold
xp3 p3 irefp vdd vdd sg13_lv_pmos w=8u l=2u ng=8             $ 8 half-unit fingers
xn3 n3 irefn vss vss sg13_lv_nmos w=8u l=2u ng=8             $ 8 half-unit fingers
xs3pp p3 m3 sump vss sg13_lv_nmos w=1.2u l=0.13u ng=2        $ 8 minimum switch cells, equal drop per half unit
xs3pn p3 mb3 sumn vss sg13_lv_nmos w=1.2u l=0.13u ng=2       $ 8 minimum switch cells, equal drop per half unit
xs3nn sumn m3 n3 vss sg13_lv_nmos w=1.2u l=0.13u ng=2        $ 8 minimum switch cells, equal drop per half unit
xs3np sump mb3 n3 vss sg13_lv_nmos w=1.2u l=0.13u ng=2       $ 8 minimum switch cells, equal drop per half unit

* bit 4
xi4n mb4 m4 vss vss sg13_lv_nmos w=0.5u l=0.13u              $ logic, edges well under 1 ns
xi4p mb4 m4 vdd vdd sg13_lv_pmos w=1u l=0.13u                $ twice the nmos for a mid-rail threshold
xp4 p4 irefp vdd vdd sg13_lv_pmos w=16u l=2u ng=16           $ 16 half-unit fingers
xn4 n4 irefn vss vss sg13_lv_nmos w=16u l=2u ng=16           $ 16 half-unit fingers
xs4pp p4 m4 sump vss sg13_lv_nmos w=2.4u l=0.13u ng=4        $ 16 minimum switch cells, equal drop per half unit
xs4pn p4 mb4 sumn vss sg13_lv_nmos w=2.4u l=0.13u ng=4       $ 16 minimum switch cells, equal drop per half unit
xs4nn sumn m4 n4 vss sg13_lv_nmos w=2.4u l=0.13u ng=4        $ 16 minimum switch cells, equal drop per half unit
xs4np sump mb4 n4 vss sg13_lv_nmos w=2.4u l=0.13u ng=4       $ 16 minimum switch cells, equal drop per half unit

* bit 5
xi5n mb5 m5 vss vss sg13_lv_nmos w=0.5u l=0.13u              $ logic, edges well under 1 ns
xi5p mb5 m5 vdd vdd sg13_lv_pmos w=1u l=0.13u                $ twice the nmos for a mid-rail threshold
xp5 p5 irefp vdd vdd sg13_lv_pmos w=32u l=2u ng=32           $ 32 half-unit fingers
xn5 n5 irefn vss vss sg13_lv_nmos w=32u l=2u ng=32           $ 32 half-unit fingers
xs5pp p5 m5 sump vss sg13_lv_nmos w=4.8u l=0.13u ng=8        $ 32 minimum switch cells, equal drop per half unit
xs5pn p5 mb5 sumn vss sg13_lv_nmos w=4.8u l=0.13u ng=8       $ 32 minimum switch cells, equal drop per half unit
xs5nn sumn m5 n5 vss sg13_lv_nmos w=4.8u l=0.13u ng=8        $ 32 minimum switch cells, equal drop per half unit
xs5np sump mb5 n5 vss sg13_lv_nmos w=4.8u l=0.13u ng=8       $ 32 minimum switch cells, equal drop per half unit

.ends idac
