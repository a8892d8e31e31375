* Series stacks for the sizing study
*
* One subcircuit per device type and stack depth n. Device 1 sits at the
* source terminal SRC and takes the switching gate; every other device is
* held on. Internal nodes are ports, so that the capacitance bench can
* hold each of them at its operating point. Widths are totals over the
* fingers, as the kit's models take them, and NG is the finger count of
* the layout generator's folding.

* nMOS stacks, gates held at VDD
.subckt nmos1 out src sw vdd vss w=0.24u ng=1
xm1 out sw src vss sg13_lv_nmos w={w} l=0.13u ng={ng}
.ends nmos1

.subckt nmos2 out i1 src sw vdd vss w=0.24u ng=1
xm2 out vdd i1 vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xm1 i1 sw src vss sg13_lv_nmos w={w} l=0.13u ng={ng}
.ends nmos2

.subckt nmos3 out i2 i1 src sw vdd vss w=0.24u ng=1
xm3 out vdd i2 vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xm2 i2 vdd i1 vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xm1 i1 sw src vss sg13_lv_nmos w={w} l=0.13u ng={ng}
.ends nmos3

.subckt nmos4 out i3 i2 i1 src sw vdd vss w=0.24u ng=1
xm4 out vdd i3 vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xm3 i3 vdd i2 vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xm2 i2 vdd i1 vss sg13_lv_nmos w={w} l=0.13u ng={ng}
xm1 i1 sw src vss sg13_lv_nmos w={w} l=0.13u ng={ng}
.ends nmos4

* pMOS stacks, gates held at VSS
.subckt pmos1 out src sw vdd vss w=0.36u ng=1
xm1 out sw src vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
.ends pmos1

.subckt pmos2 out i1 src sw vdd vss w=0.36u ng=1
xm2 out vss i1 vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
xm1 i1 sw src vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
.ends pmos2

.subckt pmos3 out i2 i1 src sw vdd vss w=0.36u ng=1
xm3 out vss i2 vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
xm2 i2 vss i1 vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
xm1 i1 sw src vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
.ends pmos3

.subckt pmos4 out i3 i2 i1 src sw vdd vss w=0.36u ng=1
xm4 out vss i3 vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
xm3 i3 vss i2 vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
xm2 i2 vss i1 vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
xm1 i1 sw src vdd sg13_lv_pmos w={w} l=0.13u ng={ng}
.ends pmos4

* transmission-gate branches: an nMOS series and a pMOS series in parallel
* between the same two nodes, as the synthesiser emits a pass branch, with
* the first devices of both switched by SWN and SWP together
.subckt tg1 out src swn swp vdd vss wn=0.24u ngn=1 wp=0.36u ngp=1
xn1 out swn src vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp1 out swp src vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends tg1

.subckt tg2 out in1 ip1 src swn swp vdd vss wn=0.24u ngn=1 wp=0.36u ngp=1
xn2 out vdd in1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn1 in1 swn src vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp2 out vss ip1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp1 ip1 swp src vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends tg2

.subckt tg3 out in2 in1 ip2 ip1 src swn swp vdd vss wn=0.24u ngn=1 wp=0.36u ngp=1
xn3 out vdd in2 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn2 in2 vdd in1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn1 in1 swn src vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp3 out vss ip2 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp2 ip2 vss ip1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp1 ip1 swp src vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends tg3

.subckt tg4 out in3 in2 in1 ip3 ip2 ip1 src swn swp vdd vss wn=0.24u ngn=1 wp=0.36u ngp=1
xn4 out vdd in3 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn3 in3 vdd in2 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn2 in2 vdd in1 vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xn1 in1 swn src vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp4 out vss ip3 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp3 ip3 vss ip2 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp2 ip2 vss ip1 vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xp1 ip1 swp src vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends tg4
