* sar_dac: differential binary array 64-32-16-8-4-2-1-1 of one unit block

* unit block: C_u on its own instance, so that each unit draws its own mismatch
.subckt dac_unit top bottom
xcu top bottom cap_cmim w=1.4u l=1.4u   $ about 3.1 fF with its fringe
.ends dac_unit

* bottom-plate driver between the references, one per bit, sized to its units
.subckt dac_driver drive bottom vrefp vrefn vss wp=0.3u wn=0.15u
xmp bottom drive vrefp vrefp sg13_lv_pmos w={wp} l=0.13u ng=1   $ 0.8 V of drive
xmn bottom drive vrefn vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends dac_driver

* binary groups; every unit is its own instance so that each draws its own mismatch
.subckt dac_units2 top bottom
x0 top bottom dac_unit
x1 top bottom dac_unit
.ends dac_units2
.subckt dac_units4 top bottom
x0 top bottom dac_units2
x1 top bottom dac_units2
.ends dac_units4
.subckt dac_units8 top bottom
x0 top bottom dac_units4
x1 top bottom dac_units4
.ends dac_units8
.subckt dac_units16 top bottom
x0 top bottom dac_units8
x1 top bottom dac_units8
.ends dac_units16
.subckt dac_units32 top bottom
x0 top bottom dac_units16
x1 top bottom dac_units16
.ends dac_units32
.subckt dac_units64 top bottom
x0 top bottom dac_units32
x1 top bottom dac_units32
.ends dac_units64

* one side of the array; a set bit puts its bottom plates on vrefp
.subckt dac_side top b6 b5 b4 b3 b2 b1 b0 vrefp vrefn vddd vss

* bit inputs: an inverter each, then a driver that inverts again onto the bottom plates
xi6p n6 b6 vddd vddd sg13_lv_pmos w=4.8u l=0.13u ng=2   $ fanout of four into the MSB driver, which sets the settling margin at cold
xi6n n6 b6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xi5p n5 b5 vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=2
xi5n n5 b5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xi4p n4 b4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi4n n4 b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p n3 b3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi3n n3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p n2 b2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi2n n2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p n1 b1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi1n n1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi0p n0 b0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xi0n n0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* drivers, 0.3/0.15 um a unit: 200 fF settles to 0.1 LSB in about 0.3 ns
xd6 n6 bot6 vrefp vrefn vss dac_driver wp=19.2u wn=9.6u
xd5 n5 bot5 vrefp vrefn vss dac_driver wp=9.6u wn=4.8u
xd4 n4 bot4 vrefp vrefn vss dac_driver wp=4.8u wn=2.4u
xd3 n3 bot3 vrefp vrefn vss dac_driver wp=2.4u wn=1.2u
xd2 n2 bot2 vrefp vrefn vss dac_driver wp=1.2u wn=0.6u
xd1 n1 bot1 vrefp vrefn vss dac_driver wp=0.6u wn=0.3u
xd0 n0 bot0 vrefp vrefn vss dac_driver wp=0.3u wn=0.15u

* units
xu6 top bot6 dac_units64
xu5 top bot5 dac_units32
xu4 top bot4 dac_units16
xu3 top bot3 dac_units8
xu2 top bot2 dac_units4
xu1 top bot1 dac_units2
xu0 top bot0 dac_unit
xudummy top vrefn dac_unit   $ terminating unit, bottom plate on vrefn

* estimated wire loads of the bottom-plate buses
cwire_bot6 bot6 vss 20f   $ estimated wire load
cwire_bot5 bot5 vss 10f   $ estimated wire load
cwire_bot4 bot4 vss 5f    $ estimated wire load
.ends dac_side

.subckt sar_dac top_p top_n bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vrefp vrefn vddd vss
xside_p top_p bit_p6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0 vrefp vrefn vddd vss dac_side
xside_n top_n bit_n6 bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 vrefp vrefn vddd vss dac_side

* estimated wire loads
cwire_top_p top_p vss 30f   $ estimated wire load of the top-plate bus
cwire_top_n top_n vss 30f   $ estimated wire load
cwire_refp vrefp vss 50f    $ estimated wire load of the reference rails
cwire_refn vrefn vss 50f    $ estimated wire load
.ends sar_dac
