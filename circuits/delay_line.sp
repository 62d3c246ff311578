* WCK delay line, switched-load inverter chain with 128 codes
.subckt delay_line ck b0 b1 b2 b3 b4 b5 b6 ckd vdd vss

* input buffer
Nin1n in1 ck vss vss nmos_lvt l=20n nfin=6 $ 6 fins: light load on the receiver output
Nin1p in1 ck vdd vdd pmos_lvt l=20n nfin=7 $ 7 fins: P/N 7:6 gives equal rise and fall
Nin2n n0 in1 vss vss nmos_lvt l=20n nfin=12 $ 12 fins: fan-out of two into the first loaded stage
Nin2p n0 in1 vdd vdd pmos_lvt l=20n nfin=14 $ 14 fins: P/N 7:6
Cin1 in1 vss {0.15f*cscale*wire}
Cn0 n0 vss {0.15f*cscale*wire}

* loaded stages
Ns1n n1 n0 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns1p n1 n0 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn1 n1 vss {0.15f*cscale*wire}
Ns2n n2 n1 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns2p n2 n1 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn2 n2 vss {0.15f*cscale*wire}
Ns3n n3 n2 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns3p n3 n2 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn3 n3 vss {0.15f*cscale*wire}
Ns4n n4 n3 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns4p n4 n3 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn4 n4 vss {0.15f*cscale*wire}
Ns5n n5 n4 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns5p n5 n4 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn5 n5 vss {0.15f*cscale*wire}
Ns6n n6 n5 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns6p n6 n5 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn6 n6 vss {0.15f*cscale*wire}
Ns7n n7 n6 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns7p n7 n6 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn7 n7 vss {0.15f*cscale*wire}
Ns8n n8 n7 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns8p n8 n7 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn8 n8 vss {0.15f*cscale*wire}
Ns9n n9 n8 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns9p n9 n8 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn9 n9 vss {0.15f*cscale*wire}
Ns10n n10 n9 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns10p n10 n9 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn10 n10 vss {0.15f*cscale*wire}
Ns11n n11 n10 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns11p n11 n10 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn11 n11 vss {0.15f*cscale*wire}
Ns12n n12 n11 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns12p n12 n11 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn12 n12 vss {0.15f*cscale*wire}
Ns13n n13 n12 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns13p n13 n12 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn13 n13 vss {0.15f*cscale*wire}
Ns14n n14 n13 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns14p n14 n13 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn14 n14 vss {0.15f*cscale*wire}
Ns15n n15 n14 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns15p n15 n14 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn15 n15 vss {0.15f*cscale*wire}
Ns16n n16 n15 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns16p n16 n15 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn16 n16 vss {0.15f*cscale*wire}
Ns17n n17 n16 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns17p n17 n16 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn17 n17 vss {0.15f*cscale*wire}
Ns18n n18 n17 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns18p n18 n17 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn18 n18 vss {0.15f*cscale*wire}
Ns19n n19 n18 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns19p n19 n18 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn19 n19 vss {0.15f*cscale*wire}
Ns20n n20 n19 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns20p n20 n19 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn20 n20 vss {0.15f*cscale*wire}
Ns21n n21 n20 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns21p n21 n20 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn21 n21 vss {0.15f*cscale*wire}
Ns22n n22 n21 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns22p n22 n21 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn22 n22 vss {0.15f*cscale*wire}
Ns23n n23 n22 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns23p n23 n22 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn23 n23 vss {0.15f*cscale*wire}
Ns24n n24 n23 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns24p n24 n23 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn24 n24 vss {0.15f*cscale*wire}
Ns25n n25 n24 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns25p n25 n24 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn25 n25 vss {0.15f*cscale*wire}
Ns26n n26 n25 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns26p n26 n25 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn26 n26 vss {0.15f*cscale*wire}
Ns27n n27 n26 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns27p n27 n26 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn27 n27 vss {0.15f*cscale*wire}
Ns28n n28 n27 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns28p n28 n27 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn28 n28 vss {0.15f*cscale*wire}
Ns29n n29 n28 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns29p n29 n28 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn29 n29 vss {0.15f*cscale*wire}
Ns30n n30 n29 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns30p n30 n29 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn30 n30 vss {0.15f*cscale*wire}
Ns31n n31 n30 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns31p n31 n30 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn31 n31 vss {0.15f*cscale*wire}
Ns32n n32 n31 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns32p n32 n31 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn32 n32 vss {0.15f*cscale*wire}
Ns33n n33 n32 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns33p n33 n32 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn33 n33 vss {0.15f*cscale*wire}
Ns34n n34 n33 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: a unit pair adds 1.5 ps at tt
Ns34p n34 n33 vdd vdd pmos_lvt l=20n nfin=34 $ 34 fins: P/N 17:12 evens the rise and fall steps
Cn34 n34 vss {0.15f*cscale*wire}

* output buffer
* We keep the first inverter small. A full stage here, behind the slow edges of a loaded n34,
* skews rise against fall at ss.
Nout1n o1 n34 vss vss nmos_lvt l=20n nfin=12 $ 12 fins: light load on n34 evens the rise and fall steps
Nout1p o1 n34 vdd vdd pmos_lvt l=20n nfin=14 $ 14 fins: P/N 7:6
Nout2n ckd o1 vss vss nmos_lvt l=20n nfin=12 $ 12 fins: drives the clock buffer input in 5 ps
Nout2p ckd o1 vdd vdd pmos_lvt l=20n nfin=14 $ 14 fins: P/N 7:6
Co1 o1 vss {0.15f*cscale*wire}

* load groups
* A group is N units of 1.7 fF from a stage node to one plate, which a switch of 8 fins a unit
* grounds. Each bit loads both nodes of a stage pair, so rising and falling edges see the same
* added load. A plate joining N units carries N times 0.15 fF of wire, which keeps each bit's
* wire share in step with its weight and so the binary steps equal at wire 1 and 2.
* Pairs are placed in bit-reversed order (b6 on every second pair, b5 on every fourth, and so
* on), so a carry shifts the loaded pairs along the chain instead of reshaping the load.
* A unit delays more when its neighbouring pairs are loaded too, so every pair of the lower bits
* sits between two b6 pairs. That takes nine b6 pairs, each node with 64/9 units, and 57 fins
* for 8 fins a unit. The 1 Gohm leak holds an open plate at DC, which the kit's devices,
* having no junctions, leave undefined.

* n1 n2: b6
Cu1_6 n1 p1_6 {64/9*1.7f*cscale}
Nu1_6 p1_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp1_6 p1_6 vss {64/9*0.15f*cscale*wire}
Rp1_6 p1_6 vss {1g*rscale}
Cu2_6 n2 p2_6 {64/9*1.7f*cscale}
Nu2_6 p2_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp2_6 p2_6 vss {64/9*0.15f*cscale*wire}
Rp2_6 p2_6 vss {1g*rscale}

* n3 n4: b5
Cu3_5 n3 p3_5 {8*1.7f*cscale}
Nu3_5 p3_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp3_5 p3_5 vss {8*0.15f*cscale*wire}
Rp3_5 p3_5 vss {1g*rscale}
Cu4_5 n4 p4_5 {8*1.7f*cscale}
Nu4_5 p4_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp4_5 p4_5 vss {8*0.15f*cscale*wire}
Rp4_5 p4_5 vss {1g*rscale}

* n5 n6: b6
Cu5_6 n5 p5_6 {64/9*1.7f*cscale}
Nu5_6 p5_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp5_6 p5_6 vss {64/9*0.15f*cscale*wire}
Rp5_6 p5_6 vss {1g*rscale}
Cu6_6 n6 p6_6 {64/9*1.7f*cscale}
Nu6_6 p6_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp6_6 p6_6 vss {64/9*0.15f*cscale*wire}
Rp6_6 p6_6 vss {1g*rscale}

* n7 n8: b4
Cu7_4 n7 p7_4 {8*1.7f*cscale}
Nu7_4 p7_4 b4 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp7_4 p7_4 vss {8*0.15f*cscale*wire}
Rp7_4 p7_4 vss {1g*rscale}
Cu8_4 n8 p8_4 {8*1.7f*cscale}
Nu8_4 p8_4 b4 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp8_4 p8_4 vss {8*0.15f*cscale*wire}
Rp8_4 p8_4 vss {1g*rscale}

* n9 n10: b6
Cu9_6 n9 p9_6 {64/9*1.7f*cscale}
Nu9_6 p9_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp9_6 p9_6 vss {64/9*0.15f*cscale*wire}
Rp9_6 p9_6 vss {1g*rscale}
Cu10_6 n10 p10_6 {64/9*1.7f*cscale}
Nu10_6 p10_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp10_6 p10_6 vss {64/9*0.15f*cscale*wire}
Rp10_6 p10_6 vss {1g*rscale}

* n11 n12: b5
Cu11_5 n11 p11_5 {8*1.7f*cscale}
Nu11_5 p11_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp11_5 p11_5 vss {8*0.15f*cscale*wire}
Rp11_5 p11_5 vss {1g*rscale}
Cu12_5 n12 p12_5 {8*1.7f*cscale}
Nu12_5 p12_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp12_5 p12_5 vss {8*0.15f*cscale*wire}
Rp12_5 p12_5 vss {1g*rscale}

* n13 n14: b6
Cu13_6 n13 p13_6 {64/9*1.7f*cscale}
Nu13_6 p13_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp13_6 p13_6 vss {64/9*0.15f*cscale*wire}
Rp13_6 p13_6 vss {1g*rscale}
Cu14_6 n14 p14_6 {64/9*1.7f*cscale}
Nu14_6 p14_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp14_6 p14_6 vss {64/9*0.15f*cscale*wire}
Rp14_6 p14_6 vss {1g*rscale}

* n15 n16: b3
Cu15_3 n15 p15_3 {8*1.7f*cscale}
Nu15_3 p15_3 b3 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp15_3 p15_3 vss {8*0.15f*cscale*wire}
Rp15_3 p15_3 vss {1g*rscale}
Cu16_3 n16 p16_3 {8*1.7f*cscale}
Nu16_3 p16_3 b3 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp16_3 p16_3 vss {8*0.15f*cscale*wire}
Rp16_3 p16_3 vss {1g*rscale}

* n17 n18: b6
Cu17_6 n17 p17_6 {64/9*1.7f*cscale}
Nu17_6 p17_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp17_6 p17_6 vss {64/9*0.15f*cscale*wire}
Rp17_6 p17_6 vss {1g*rscale}
Cu18_6 n18 p18_6 {64/9*1.7f*cscale}
Nu18_6 p18_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp18_6 p18_6 vss {64/9*0.15f*cscale*wire}
Rp18_6 p18_6 vss {1g*rscale}

* n19 n20: b5
Cu19_5 n19 p19_5 {8*1.7f*cscale}
Nu19_5 p19_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp19_5 p19_5 vss {8*0.15f*cscale*wire}
Rp19_5 p19_5 vss {1g*rscale}
Cu20_5 n20 p20_5 {8*1.7f*cscale}
Nu20_5 p20_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp20_5 p20_5 vss {8*0.15f*cscale*wire}
Rp20_5 p20_5 vss {1g*rscale}

* n21 n22: b6
Cu21_6 n21 p21_6 {64/9*1.7f*cscale}
Nu21_6 p21_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp21_6 p21_6 vss {64/9*0.15f*cscale*wire}
Rp21_6 p21_6 vss {1g*rscale}
Cu22_6 n22 p22_6 {64/9*1.7f*cscale}
Nu22_6 p22_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp22_6 p22_6 vss {64/9*0.15f*cscale*wire}
Rp22_6 p22_6 vss {1g*rscale}

* n23 n24: b4
Cu23_4 n23 p23_4 {8*1.7f*cscale}
Nu23_4 p23_4 b4 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp23_4 p23_4 vss {8*0.15f*cscale*wire}
Rp23_4 p23_4 vss {1g*rscale}
Cu24_4 n24 p24_4 {8*1.7f*cscale}
Nu24_4 p24_4 b4 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp24_4 p24_4 vss {8*0.15f*cscale*wire}
Rp24_4 p24_4 vss {1g*rscale}

* n25 n26: b6
Cu25_6 n25 p25_6 {64/9*1.7f*cscale}
Nu25_6 p25_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp25_6 p25_6 vss {64/9*0.15f*cscale*wire}
Rp25_6 p25_6 vss {1g*rscale}
Cu26_6 n26 p26_6 {64/9*1.7f*cscale}
Nu26_6 p26_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp26_6 p26_6 vss {64/9*0.15f*cscale*wire}
Rp26_6 p26_6 vss {1g*rscale}

* n27 n28: b5
Cu27_5 n27 p27_5 {8*1.7f*cscale}
Nu27_5 p27_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp27_5 p27_5 vss {8*0.15f*cscale*wire}
Rp27_5 p27_5 vss {1g*rscale}
Cu28_5 n28 p28_5 {8*1.7f*cscale}
Nu28_5 p28_5 b5 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: 8 units, plate settles in 2 ps
Cp28_5 p28_5 vss {8*0.15f*cscale*wire}
Rp28_5 p28_5 vss {1g*rscale}

* n29 n30: b6
Cu29_6 n29 p29_6 {64/9*1.7f*cscale}
Nu29_6 p29_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp29_6 p29_6 vss {64/9*0.15f*cscale*wire}
Rp29_6 p29_6 vss {1g*rscale}
Cu30_6 n30 p30_6 {64/9*1.7f*cscale}
Nu30_6 p30_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp30_6 p30_6 vss {64/9*0.15f*cscale*wire}
Rp30_6 p30_6 vss {1g*rscale}

* n31 n32: b2, b1, b0
Cu31_2 n31 p31_2 {4*1.7f*cscale}
Nu31_2 p31_2 b2 vss vss nmos_lvt l=20n nfin=32 $ 32 fins: 4 units, plate settles in 2 ps
Cp31_2 p31_2 vss {4*0.15f*cscale*wire}
Rp31_2 p31_2 vss {1g*rscale}
Cu31_1 n31 p31_1 {2*1.7f*cscale}
Nu31_1 p31_1 b1 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: 2 units, plate settles in 2 ps
Cp31_1 p31_1 vss {2*0.15f*cscale*wire}
Rp31_1 p31_1 vss {1g*rscale}
Cu31_0 n31 p31_0 {1*1.7f*cscale}
Nu31_0 p31_0 b0 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: 1 unit, plate settles in 2 ps
Cp31_0 p31_0 vss {1*0.15f*cscale*wire}
Rp31_0 p31_0 vss {1g*rscale}
Cu32_2 n32 p32_2 {4*1.7f*cscale}
Nu32_2 p32_2 b2 vss vss nmos_lvt l=20n nfin=32 $ 32 fins: 4 units, plate settles in 2 ps
Cp32_2 p32_2 vss {4*0.15f*cscale*wire}
Rp32_2 p32_2 vss {1g*rscale}
Cu32_1 n32 p32_1 {2*1.7f*cscale}
Nu32_1 p32_1 b1 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: 2 units, plate settles in 2 ps
Cp32_1 p32_1 vss {2*0.15f*cscale*wire}
Rp32_1 p32_1 vss {1g*rscale}
Cu32_0 n32 p32_0 {1*1.7f*cscale}
Nu32_0 p32_0 b0 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: 1 unit, plate settles in 2 ps
Cp32_0 p32_0 vss {1*0.15f*cscale*wire}
Rp32_0 p32_0 vss {1g*rscale}

* n33 n34: b6
Cu33_6 n33 p33_6 {64/9*1.7f*cscale}
Nu33_6 p33_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp33_6 p33_6 vss {64/9*0.15f*cscale*wire}
Rp33_6 p33_6 vss {1g*rscale}
Cu34_6 n34 p34_6 {64/9*1.7f*cscale}
Nu34_6 p34_6 b6 vss vss nmos_lvt l=20n nfin=57 $ 57 fins: 64/9 units, plate settles in 2 ps
Cp34_6 p34_6 vss {64/9*0.15f*cscale*wire}
Rp34_6 p34_6 vss {1g*rscale}
.ends delay_line
