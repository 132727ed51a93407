.subckt pass vin gate vout

* STRAPS
* Estimate: TopMetal2 at 0.011 Ohm/sq, 30 um wide, 150 um from the VIN pin to the array centre.
rsource vin source 0.055
* Estimate: TopMetal1 at 0.018 Ohm/sq, 30 um wide, 100 um from the array centre to the VOUT pin.
rdrain drain vout 0.06

* GATE BUS
* Estimate: Metal2 at 0.088 Ohm/sq, 2 um wide, fed at the array centre, 40 um column pitch.
rgate3 gate g3 1
rgate2 g3 g2 2
rgate1 g2 g1 2
rgate4 gate g4 1
rgate5 g4 g5 2
rgate6 g5 g6 2

* Estimate: bus, poly runners and crossings a column, 12 fF to the source straps and 8 fF to the drain straps.
cgs1 g1 source 12f
cgd1 g1 drain 8f
cgs2 g2 source 12f
cgd2 g2 drain 8f
cgs3 g3 source 12f
cgd3 g3 drain 8f
cgs4 g4 source 12f
cgd4 g4 drain 8f
cgs5 g5 source 12f
cgd5 g5 drain 8f
cgs6 g6 source 12f
cgd6 g6 drain 8f

* ARRAY
* Two rows of six columns, 3072 um in all for 10 mA at 1.0 V source-gate voltage, slow and cold, with 20% margin.
* An even finger count puts the drains inside, so the drain junction on VOUT stays small.
xtop1 drain g1 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xbottom1 drain g1 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xtop2 drain g2 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xbottom2 drain g2 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xtop3 drain g3 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xbottom3 drain g3 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xtop4 drain g4 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xbottom4 drain g4 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xtop5 drain g5 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xbottom5 drain g5 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xtop6 drain g6 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive
xbottom6 drain g6 source vin sg13_hv_pmos w=256u l=0.4u ng=32 ; 32 fingers of 8 um, minimum L for drive

.ends pass
