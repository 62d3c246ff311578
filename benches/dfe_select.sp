* dfe: loop-unrolled DFE at 10 mV overdrive, four slicers on one pad
.include circuits/slicer.sp
.include circuits/dfe_select.sp
.include circuits/clock_buffer.sp

.param mid={0.7*vddq} overdrive=10m tap=40m
.param level_11={mid+tap+overdrive} level_10={mid-tap+overdrive}
.param level_01={mid+tap-overdrive} level_00={mid-tap-overdrive}

* The pad carries one tap of ISI, 40 mV, and the selected slicer sees 10 mV either way. A bit
* that differs from its predecessor gives the other slicer 70 mV of the wrong sign, so a wrong
* selection there shows as an error.
* The source overshoots for the first 20 ps of each bit, so that the pad settles to its level
* through the 60 ohm and 200 fF pole and the ISI stays one tap.
.param boost={1/(1-exp(-18p/(12p*rscale*cscale)))}
.param jump_11_10={level_11+(level_10-level_11)*boost} jump_11_01={level_11+(level_01-level_11)*boost} jump_11_00={level_11+(level_00-level_11)*boost}
.param jump_10_11={level_10+(level_11-level_10)*boost} jump_10_01={level_10+(level_01-level_10)*boost} jump_10_00={level_10+(level_00-level_10)*boost}
.param jump_01_11={level_01+(level_11-level_01)*boost} jump_01_10={level_01+(level_10-level_01)*boost} jump_01_00={level_01+(level_00-level_01)*boost}
.param jump_00_11={level_00+(level_11-level_00)*boost} jump_00_10={level_00+(level_10-level_00)*boost} jump_00_01={level_00+(level_01-level_00)*boost}

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks
Vsource clock_source vss PULSE(0 {vdd} 100p 15p 15p 47.5p 125p)
Rsource clock_source ckd {400*rscale}
Xbuffer ckd clk_e clk_eb clk_o clk_ob vdd vss clock_buffer

* data: mode 00 from bit 0, 01 from bit 44, 10 from bit 72
Vdata data_source vss PWL(0p {level_00} 225p {level_00} 229p {jump_00_10} 245p {jump_00_10} 249p {level_10}
+ 287.5p {level_10} 291.5p {jump_10_11} 307.5p {jump_10_11} 311.5p {level_11} 350p {level_11} 354p {jump_11_01}
+ 370p {jump_11_01} 374p {level_01} 412.5p {level_01} 416.5p {jump_01_10} 432.5p {jump_01_10} 436.5p {level_10}
+ 475p {level_10} 479p {jump_10_01} 495p {jump_10_01} 499p {level_01} 537.5p {level_01} 541.5p {jump_01_10}
+ 557.5p {jump_01_10} 561.5p {level_10} 600p {level_10} 604p {jump_10_01} 620p {jump_10_01} 624p {level_01}
+ 662.5p {level_01} 666.5p {jump_01_10} 682.5p {jump_01_10} 686.5p {level_10} 725p {level_10} 729p {jump_10_11}
+ 745p {jump_10_11} 749p {level_11} 787.5p {level_11} 791.5p {jump_11_01} 807.5p {jump_11_01} 811.5p {level_01}
+ 850p {level_01} 854p {jump_01_00} 870p {jump_01_00} 874p {level_00} 912.5p {level_00} 916.5p {jump_00_10}
+ 932.5p {jump_00_10} 936.5p {level_10} 975p {level_10} 979p {jump_10_11} 995p {jump_10_11} 999p {level_11}
+ 1037.5p {level_11} 1041.5p {jump_11_01} 1057.5p {jump_11_01} 1061.5p {level_01} 1100p {level_01}
+ 1104p {jump_01_10} 1120p {jump_01_10} 1124p {level_10} 1162.5p {level_10} 1166.5p {jump_10_01}
+ 1182.5p {jump_10_01} 1186.5p {level_01} 1225p {level_01} 1229p {jump_01_00} 1245p {jump_01_00}
+ 1249p {level_00} 1287.5p {level_00} 1291.5p {jump_00_10} 1307.5p {jump_00_10} 1311.5p {level_10}
+ 1350p {level_10} 1354p {jump_10_11} 1370p {jump_10_11} 1374p {level_11} 1475p {level_11} 1479p {jump_11_01}
+ 1495p {jump_11_01} 1499p {level_01} 1537.5p {level_01} 1541.5p {jump_01_00} 1557.5p {jump_01_00}
+ 1561.5p {level_00} 1600p {level_00} 1604p {jump_00_10} 1620p {jump_00_10} 1624p {level_10} 1662.5p {level_10}
+ 1666.5p {jump_10_01} 1682.5p {jump_10_01} 1686.5p {level_01} 1725p {level_01} 1729p {jump_01_10}
+ 1745p {jump_01_10} 1749p {level_10} 1787.5p {level_10} 1791.5p {jump_10_01} 1807.5p {jump_10_01}
+ 1811.5p {level_01} 1850p {level_01} 1854p {jump_01_00} 1870p {jump_01_00} 1874p {level_00} 1975p {level_00}
+ 1979p {jump_00_10} 1995p {jump_00_10} 1999p {level_10} 2037.5p {level_10} 2041.5p {jump_10_11}
+ 2057.5p {jump_10_11} 2061.5p {level_11} 2100p {level_11} 2104p {jump_11_01} 2120p {jump_11_01}
+ 2124p {level_01} 2162.5p {level_01} 2166.5p {jump_01_10} 2182.5p {jump_01_10} 2186.5p {level_10}
+ 2225p {level_10} 2229p {jump_10_01} 2245p {jump_10_01} 2249p {level_01} 2287.5p {level_01}
+ 2291.5p {jump_01_10} 2307.5p {jump_01_10} 2311.5p {level_10} 2350p {level_10} 2354p {jump_10_11}
+ 2370p {jump_10_11} 2374p {level_11} 2412.5p {level_11} 2416.5p {jump_11_01} 2432.5p {jump_11_01}
+ 2436.5p {level_01} 2475p {level_01} 2479p {jump_01_00} 2495p {jump_01_00} 2499p {level_00} 2537.5p {level_00}
+ 2541.5p {jump_00_10} 2557.5p {jump_00_10} 2561.5p {level_10} 2600p {level_10} 2604p {jump_10_01}
+ 2620p {jump_10_01} 2624p {level_01} 2662.5p {level_01} 2666.5p {jump_01_00} 2682.5p {jump_01_00}
+ 2686.5p {level_00} 2725p {level_00} 2729p {jump_00_10} 2745p {jump_00_10} 2749p {level_10} 2787.5p {level_10}
+ 2791.5p {jump_10_11} 2807.5p {jump_10_11} 2811.5p {level_11} 2850p {level_11} 2854p {jump_11_01}
+ 2870p {jump_11_01} 2874p {level_01} 2912.5p {level_01} 2916.5p {jump_01_00} 2932.5p {jump_01_00}
+ 2936.5p {level_00} 2975p {level_00} 2979p {jump_00_10} 2995p {jump_00_10} 2999p {level_10} 3037.5p {level_10}
+ 3041.5p {jump_10_11} 3057.5p {jump_10_11} 3061.5p {level_11} 3100p {level_11} 3104p {jump_11_01}
+ 3120p {jump_11_01} 3124p {level_01} 3162.5p {level_01} 3166.5p {jump_01_10} 3182.5p {jump_01_10}
+ 3186.5p {level_10} 3225p {level_10} 3229p {jump_10_01} 3245p {jump_10_01} 3249p {level_01} 3287.5p {level_01}
+ 3291.5p {jump_01_10} 3307.5p {jump_01_10} 3311.5p {level_10} 3350p {level_10} 3354p {jump_10_11}
+ 3370p {jump_10_11} 3374p {level_11} 3412.5p {level_11} 3416.5p {jump_11_01} 3432.5p {jump_11_01}
+ 3436.5p {level_01} 3475p {level_01} 3479p {jump_01_00} 3495p {jump_01_00} 3499p {level_00} 3537.5p {level_00}
+ 3541.5p {jump_00_10} 3557.5p {jump_00_10} 3561.5p {level_10} 3600p {level_10} 3604p {jump_10_11}
+ 3620p {jump_10_11} 3624p {level_11} 3662.5p {level_11} 3666.5p {jump_11_01} 3682.5p {jump_11_01}
+ 3686.5p {level_01} 3725p {level_01} 3729p {jump_01_10} 3745p {jump_01_10} 3749p {level_10} 3787.5p {level_10}
+ 3791.5p {jump_10_01} 3807.5p {jump_10_01} 3811.5p {level_01} 3850p {level_01} 3854p {jump_01_00}
+ 3870p {jump_01_00} 3874p {level_00} 3912.5p {level_00} 3916.5p {jump_00_10} 3932.5p {jump_00_10}
+ 3936.5p {level_10} 3975p {level_10} 3979p {jump_10_11} 3995p {jump_10_11} 3999p {level_11} 4100p {level_11}
+ 4104p {jump_11_01} 4120p {jump_11_01} 4124p {level_01} 4162.5p {level_01} 4166.5p {jump_01_00}
+ 4182.5p {jump_01_00} 4186.5p {level_00} 4225p {level_00} 4229p {jump_00_10} 4245p {jump_00_10}
+ 4249p {level_10} 4287.5p {level_10} 4291.5p {jump_10_01} 4307.5p {jump_10_01} 4311.5p {level_01}
+ 4350p {level_01} 4354p {jump_01_10} 4370p {jump_01_10} 4374p {level_10} 4412.5p {level_10}
+ 4416.5p {jump_10_11} 4432.5p {jump_10_11} 4436.5p {level_11} 4475p {level_11} 4479p {jump_11_01}
+ 4495p {jump_11_01} 4499p {level_01} 4537.5p {level_01} 4541.5p {jump_01_10} 4557.5p {jump_01_10}
+ 4561.5p {level_10} 4600p {level_10} 4604p {jump_10_01} 4620p {jump_10_01} 4624p {level_01} 4662.5p {level_01}
+ 4666.5p {jump_01_00} 4682.5p {jump_01_00} 4686.5p {level_00} 4725p {level_00} 4729p {jump_00_10}
+ 4745p {jump_00_10} 4749p {level_10} 4787.5p {level_10} 4791.5p {jump_10_11} 4807.5p {jump_10_11}
+ 4811.5p {level_11} 4850p {level_11} 4854p {jump_11_01} 4870p {jump_11_01} 4874p {level_01} 4912.5p {level_01}
+ 4916.5p {jump_01_10} 4932.5p {jump_01_10} 4936.5p {level_10} 4975p {level_10} 4979p {jump_10_11}
+ 4995p {jump_10_11} 4999p {level_11} 5037.5p {level_11} 5041.5p {jump_11_01} 5057.5p {jump_11_01}
+ 5061.5p {level_01} 5100p {level_01} 5104p {jump_01_10} 5120p {jump_01_10} 5124p {level_10} 5162.5p {level_10}
+ 5166.5p {jump_10_01} 5182.5p {jump_10_01} 5186.5p {level_01} 5225p {level_01} 5229p {jump_01_00}
+ 5245p {jump_01_00} 5249p {level_00} 5287.5p {level_00} 5291.5p {jump_00_10} 5307.5p {jump_00_10}
+ 5311.5p {level_10} 5350p {level_10} 5354p {jump_10_01} 5370p {jump_10_01} 5374p {level_01} 5412.5p {level_01}
+ 5416.5p {jump_01_10} 5432.5p {jump_01_10} 5436.5p {level_10} 5475p {level_10} 5479p {jump_10_11}
+ 5495p {jump_10_11} 5499p {level_11} 5537.5p {level_11} 5541.5p {jump_11_01} 5557.5p {jump_11_01}
+ 5561.5p {level_01} 5600p {level_01} 5604p {jump_01_00} 5620p {jump_01_00} 5624p {level_00} 5725p {level_00}
+ 5729p {jump_00_10} 5745p {jump_00_10} 5749p {level_10} 5787.5p {level_10} 5791.5p {jump_10_11}
+ 5807.5p {jump_10_11} 5811.5p {level_11} 5850p {level_11} 5854p {jump_11_01} 5870p {jump_11_01}
+ 5874p {level_01} 5912.5p {level_01} 5916.5p {jump_01_10} 5932.5p {jump_01_10} 5936.5p {level_10}
+ 5975p {level_10} 5979p {jump_10_01} 5995p {jump_10_01} 5999p {level_01} 6037.5p {level_01}
+ 6041.5p {jump_01_00} 6057.5p {jump_01_00} 6061.5p {level_00} 6100p {level_00} 6104p {jump_00_10}
+ 6120p {jump_00_10} 6124p {level_10} 6162.5p {level_10} 6166.5p {jump_10_01} 6182.5p {jump_10_01}
+ 6186.5p {level_01} 6225p {level_01} 6229p {jump_01_10} 6245p {jump_01_10} 6249p {level_10} 6287.5p {level_10}
+ 6291.5p {jump_10_11} 6307.5p {jump_10_11} 6311.5p {level_11})
Rdata data_source inp {60*rscale}
Cpad inp vss {200f*cscale}
Vm0 m0 vss PWL(0 0 2830p 0 2850p {vdd} 4580p {vdd} 4600p 0)
Vm1 m1 vss PWL(0 0 4580p 0 4600p {vdd})

* references, one DAC output each
Vref_even_plus even_plus_source vss {mid+tap}
Rref_even_plus even_plus_source ref_even_plus {3k*rscale}
Cref_even_plus ref_even_plus vss {20f*cscale}
Vref_even_minus even_minus_source vss {mid-tap}
Rref_even_minus even_minus_source ref_even_minus {3k*rscale}
Cref_even_minus ref_even_minus vss {20f*cscale}
Vref_odd_plus odd_plus_source vss {mid+tap}
Rref_odd_plus odd_plus_source ref_odd_plus {3k*rscale}
Cref_odd_plus ref_odd_plus vss {20f*cscale}
Vref_odd_minus odd_minus_source vss {mid-tap}
Rref_odd_minus odd_minus_source ref_odd_minus {3k*rscale}
Cref_odd_minus ref_odd_minus vss {20f*cscale}

* slicers and select
Xeven_plus inp ref_even_plus clk_e ep_p ep_n vdd vss slicer
Xeven_minus inp ref_even_minus clk_e em_p em_n vdd vss slicer
Xodd_plus inp ref_odd_plus clk_o op_p op_n vdd vss slicer
Xodd_minus inp ref_odd_minus clk_o om_p om_n vdd vss slicer
Xselect ep_p ep_n em_p em_n op_p op_n om_p om_n clk_e clk_eb clk_o clk_ob m0 m1 d_even d_odd d_even_lower d_odd_lower vdd vss dfe_select

* deserialiser stand-in: 1 fF and an inverter on each output
Cd_even d_even vss 1f
Nread_even_up read_even d_even vdd vdd pmos_rvt l=20n nfin=1
Nread_even_down read_even d_even vss vss nmos_rvt l=20n nfin=1
Cd_odd d_odd vss 1f
Nread_odd_up read_odd d_odd vdd vdd pmos_rvt l=20n nfin=1
Nread_odd_down read_odd d_odd vss vss nmos_rvt l=20n nfin=1
Cd_even_lower d_even_lower vss 1f
Nread_even_lower_up read_even_lower d_even_lower vdd vdd pmos_rvt l=20n nfin=1
Nread_even_lower_down read_even_lower d_even_lower vss vss nmos_rvt l=20n nfin=1
Cd_odd_lower d_odd_lower vss 1f
Nread_odd_lower_up read_odd_lower d_odd_lower vdd vdd pmos_rvt l=20n nfin=1
Nread_odd_lower_down read_odd_lower d_odd_lower vss vss nmos_rvt l=20n nfin=1

* PAM3 case: a second select in mode 11 with its own clock buffer and four slicers, each on its own
* pad at 10 mV either side of its reference, so that every decision is independent of the others.
* Each input changes half a clock period before its slicer samples.
.param high={mid+overdrive} low={mid-overdrive}
Rsource_pam3 clock_source pam3_ckd {400*rscale}
Xbuffer_pam3 pam3_ckd pam3_clk_e pam3_clk_eb pam3_clk_o pam3_clk_ob vdd vss clock_buffer
Vpam3_ep pam3_ep_source vss PWL(0 {low} 695p {low} 710p {high} 945p {high} 960p {low} 1445p {low}
+ 1460p {high} 1570p {high} 1585p {low} 1695p {low} 1710p {high} 1820p {high} 1835p {low}
+ 2195p {low} 2210p {high} 2695p {high} 2710p {low} 2945p {low} 2960p {high} 3070p {high}
+ 3085p {low} 3445p {low} 3460p {high} 3570p {high} 3585p {low} 3695p {low} 3710p {high}
+ 3945p {high} 3960p {low} 4195p {low} 4210p {high} 4570p {high} 4585p {low} 4695p {low}
+ 4710p {high} 4820p {high} 4835p {low} 4945p {low} 4960p {high} 5070p {high} 5085p {low}
+ 5320p {low} 5335p {high} 5945p {high} 5960p {low} 6070p {low} 6085p {high} 6195p {high}
+ 6210p {low})
Rpam3_ep pam3_ep_source pam3_in_ep {60*rscale}
Cpam3_ep pam3_in_ep vss {200f*cscale}
Vpam3_em pam3_em_source vss PWL(0 {low} 195p {low} 210p {high} 570p {high} 585p {low} 695p {low}
+ 710p {high} 820p {high} 835p {low} 945p {low} 960p {high} 1070p {high} 1085p {low} 1320p {low}
+ 1335p {high} 1945p {high} 1960p {low} 2070p {low} 2085p {high} 2195p {high} 2210p {low}
+ 2695p {low} 2710p {high} 3070p {high} 3085p {low} 3445p {low} 3460p {high} 3570p {high}
+ 3585p {low} 3820p {low} 3835p {high} 3945p {high} 3960p {low} 4195p {low} 4210p {high}
+ 4445p {high} 4460p {low} 4570p {low} 4585p {high} 4820p {high} 4835p {low} 4945p {low}
+ 4960p {high} 5070p {high} 5085p {low} 5195p {low} 5210p {high} 5445p {high} 5460p {low}
+ 5570p {low} 5585p {high} 6070p {high} 6085p {low} 6195p {low} 6210p {high})
Rpam3_em pam3_em_source pam3_in_em {60*rscale}
Cpam3_em pam3_in_em vss {200f*cscale}
Vpam3_op pam3_op_source vss PWL(0 {low} 257.5p {low} 272.5p {high} 507.5p {high} 522.5p {low}
+ 632.5p {low} 647.5p {high} 882.5p {high} 897.5p {low} 1007.5p {low} 1022.5p {high} 1132.5p {high}
+ 1147.5p {low} 1257.5p {low} 1272.5p {high} 1507.5p {high} 1522.5p {low} 1632.5p {low}
+ 1647.5p {high} 2132.5p {high} 2147.5p {low} 2257.5p {low} 2272.5p {high} 2507.5p {high}
+ 2522.5p {low} 2882.5p {low} 2897.5p {high} 3132.5p {high} 3147.5p {low} 3257.5p {low}
+ 3272.5p {high} 3382.5p {high} 3397.5p {low} 3632.5p {low} 3647.5p {high} 3757.5p {high}
+ 3772.5p {low} 3882.5p {low} 3897.5p {high} 4257.5p {high} 4272.5p {low} 4382.5p {low}
+ 4397.5p {high} 4757.5p {high} 4772.5p {low} 5007.5p {low} 5022.5p {high} 5257.5p {high}
+ 5272.5p {low} 5507.5p {low} 5522.5p {high} 5632.5p {high} 5647.5p {low} 5757.5p {low}
+ 5772.5p {high} 5882.5p {high} 5897.5p {low} 6007.5p {low} 6022.5p {high} 6132.5p {high}
+ 6147.5p {low} 6257.5p {low} 6272.5p {high})
Rpam3_op pam3_op_source pam3_in_op {60*rscale}
Cpam3_op pam3_in_op vss {200f*cscale}
Vpam3_om pam3_om_source vss PWL(0 {high} 257.5p {high} 272.5p {low} 382.5p {low} 397.5p {high}
+ 757.5p {high} 772.5p {low} 1007.5p {low} 1022.5p {high} 1257.5p {high} 1272.5p {low} 1507.5p {low}
+ 1522.5p {high} 1632.5p {high} 1647.5p {low} 1757.5p {low} 1772.5p {high} 1882.5p {high}
+ 1897.5p {low} 2007.5p {low} 2022.5p {high} 2132.5p {high} 2147.5p {low} 2257.5p {low}
+ 2272.5p {high} 3132.5p {high} 3147.5p {low} 3882.5p {low} 3897.5p {high} 4007.5p {high}
+ 4022.5p {low} 4632.5p {low} 4647.5p {high} 4882.5p {high} 4897.5p {low} 5382.5p {low}
+ 5397.5p {high} 5507.5p {high} 5522.5p {low} 5632.5p {low} 5647.5p {high} 5757.5p {high}
+ 5772.5p {low} 6132.5p {low} 6147.5p {high})
Rpam3_om pam3_om_source pam3_in_om {60*rscale}
Cpam3_om pam3_in_om vss {200f*cscale}
Vref_pam3 pam3_ref_source vss {mid}
Rref_pam3_ep pam3_ref_source pam3_ref_ep {3k*rscale}
Cref_pam3_ep pam3_ref_ep vss {20f*cscale}
Rref_pam3_em pam3_ref_source pam3_ref_em {3k*rscale}
Cref_pam3_em pam3_ref_em vss {20f*cscale}
Rref_pam3_op pam3_ref_source pam3_ref_op {3k*rscale}
Cref_pam3_op pam3_ref_op vss {20f*cscale}
Rref_pam3_om pam3_ref_source pam3_ref_om {3k*rscale}
Cref_pam3_om pam3_ref_om vss {20f*cscale}
Xpam3_ep pam3_in_ep pam3_ref_ep pam3_clk_e pam3_ep_p pam3_ep_n vdd vss slicer
Xpam3_em pam3_in_em pam3_ref_em pam3_clk_e pam3_em_p pam3_em_n vdd vss slicer
Xpam3_op pam3_in_op pam3_ref_op pam3_clk_o pam3_op_p pam3_op_n vdd vss slicer
Xpam3_om pam3_in_om pam3_ref_om pam3_clk_o pam3_om_p pam3_om_n vdd vss slicer
Xselect_pam3 pam3_ep_p pam3_ep_n pam3_em_p pam3_em_n pam3_op_p pam3_op_n pam3_om_p pam3_om_n
+ pam3_clk_e pam3_clk_eb pam3_clk_o pam3_clk_ob vdd vdd pam3_d_even pam3_d_odd pam3_d_even_lower pam3_d_odd_lower
+ vdd vss dfe_select
Cpam3_d_even pam3_d_even vss 1f
Npam3_read_d_even_up pam3_read_d_even pam3_d_even vdd vdd pmos_rvt l=20n nfin=1
Npam3_read_d_even_down pam3_read_d_even pam3_d_even vss vss nmos_rvt l=20n nfin=1
Cpam3_d_odd pam3_d_odd vss 1f
Npam3_read_d_odd_up pam3_read_d_odd pam3_d_odd vdd vdd pmos_rvt l=20n nfin=1
Npam3_read_d_odd_down pam3_read_d_odd pam3_d_odd vss vss nmos_rvt l=20n nfin=1
Cpam3_d_even_lower pam3_d_even_lower vss 1f
Npam3_read_d_even_lower_up pam3_read_d_even_lower pam3_d_even_lower vdd vdd pmos_rvt l=20n nfin=1
Npam3_read_d_even_lower_down pam3_read_d_even_lower pam3_d_even_lower vss vss nmos_rvt l=20n nfin=1
Cpam3_d_odd_lower pam3_d_odd_lower vss 1f
Npam3_read_d_odd_lower_up pam3_read_d_odd_lower pam3_d_odd_lower vdd vdd pmos_rvt l=20n nfin=1
Npam3_read_d_odd_lower_down pam3_read_d_odd_lower pam3_d_odd_lower vss vss nmos_rvt l=20n nfin=1

.tran 0.25p 6500p

.control
set num_threads=1
run
meas tran supply AVG v(vdd) FROM=0 TO=100p
let half = supply/2
let settled_high = 0.9*supply
let settled_low = 0.1*supply

* mode per bit: 0 normal, 1 force +, 2 force -. A mode change lands inside some evaluation, so the
* last bit before it and the first four after it are not counted.
compose sent values 0 0 1 1 0 1 0 1 0 1 1 0 0 1 1 0 1 0 0 1 1 1 0 0 1 0 1 0 0 0 1 1 0 1 0 1 1 0 0 1 0 0 1 1 0 0 1 1 0 1 0 1 1 0 0 1 1 0 1 0 0 1 1 1 0 0 1 0 1 1 0 1 0 0 1 1 0 1 1 0 1 0 0 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose mode values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
compose counted values 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0

* Each bit is read 3 ps before the next rising edge of its own clock. The loop time runs from the
* sampling edge to the later of the two select nets settling to 10 % of the supply, for every bit
* that flips its phase's latch.
let errors = 0
let mode_errors = 0
let loop = 0
let margin = 1
let n = 4
while n < 100
  let edge = floor(n/2) + 1
  let next = edge + 1
  let previous = sent[n-1]
  let bit = sent[n]
  let expected = bit
  if mode[n] = 1
    let expected = bit*previous
  end
  if mode[n] = 2
    let expected = bit + (1 - bit)*previous
  end
  let earlier = sent[n-2]
  if n - 2*floor(n/2) = 0
    meas tran sample WHEN v(clk_e)=$&half RISE=$&edge
    meas tran read WHEN v(clk_e)=$&half RISE=$&next
    let read = read - 3e-12
    meas tran decision FIND v(d_even) AT=$&read
    if mode[n] = 0
      if earlier = bit
        let flip = 0
      else
        let flip = 1
      end
      if flip = 1
        if bit = 1
          meas tran rising WHEN v(xselect.q_even)=$&settled_high RISE=1 TD=$&sample
          meas tran falling WHEN v(xselect.qb_even)=$&settled_low FALL=1 TD=$&sample
        else
          meas tran rising WHEN v(xselect.qb_even)=$&settled_high RISE=1 TD=$&sample
          meas tran falling WHEN v(xselect.q_even)=$&settled_low FALL=1 TD=$&sample
        end
      end
      if previous = 1
        meas tran pad FIND v(inp) AT=$&sample
        meas tran threshold FIND v(ref_even_plus) AT=$&sample
      else
        meas tran pad FIND v(inp) AT=$&sample
        meas tran threshold FIND v(ref_even_minus) AT=$&sample
      end
    end
  else
    meas tran sample WHEN v(clk_o)=$&half RISE=$&edge
    meas tran read WHEN v(clk_o)=$&half RISE=$&next
    let read = read - 3e-12
    meas tran decision FIND v(d_odd) AT=$&read
    if mode[n] = 0
      if earlier = bit
        let flip = 0
      else
        let flip = 1
      end
      if flip = 1
        if bit = 1
          meas tran rising WHEN v(xselect.q_odd)=$&settled_high RISE=1 TD=$&sample
          meas tran falling WHEN v(xselect.qb_odd)=$&settled_low FALL=1 TD=$&sample
        else
          meas tran rising WHEN v(xselect.qb_odd)=$&settled_high RISE=1 TD=$&sample
          meas tran falling WHEN v(xselect.q_odd)=$&settled_low FALL=1 TD=$&sample
        end
      end
      if previous = 1
        meas tran pad FIND v(inp) AT=$&sample
        meas tran threshold FIND v(ref_odd_plus) AT=$&sample
      else
        meas tran pad FIND v(inp) AT=$&sample
        meas tran threshold FIND v(ref_odd_minus) AT=$&sample
      end
    end
  end
  let got = 0
  if decision > half
    let got = 1
  end
  if counted[n] = 1
    if got <> expected
      if mode[n] = 0
        let errors = errors + 1
      else
        let mode_errors = mode_errors + 1
      end
    end
  end
  if mode[n] = 0
    if flip = 1
      let settle = rising
      if falling > rising
        let settle = falling
      end
      if settle - sample > loop
        let loop = settle - sample
      end
    end
    let signed = (pad - threshold)*(2*bit - 1)
    if signed < margin
      let margin = signed
    end
  end
  let n = n + 1
end

* PAM3: slicer k of each name samples on rising edge k + 1 of its clock and is read 3 ps before
* the next one, as in NRZ. Sample 0 follows the latch's power-up state and is not counted.
compose sent_ep values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
compose sent_em values 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
compose sent_op values 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
compose sent_om values 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let pam3_errors = 0
let k = 1
while k < 50
  let next = k + 2
  let read_even = 0
  let read_odd = 0
  meas tran read_even WHEN v(pam3_clk_e)=$&half RISE=$&next
  meas tran read_odd WHEN v(pam3_clk_o)=$&half RISE=$&next
  let read_even = read_even - 3e-12
  let read_odd = read_odd - 3e-12
  meas tran upper_even FIND v(pam3_d_even) AT=$&read_even
  meas tran lower_even FIND v(pam3_d_even_lower) AT=$&read_even
  meas tran upper_odd FIND v(pam3_d_odd) AT=$&read_odd
  meas tran lower_odd FIND v(pam3_d_odd_lower) AT=$&read_odd
  if read_even < 0
    let pam3_errors = pam3_errors + 4
  end
  if read_odd < 0
    let pam3_errors = pam3_errors + 4
  end
  if (upper_even > half) <> sent_ep[k]
    let pam3_errors = pam3_errors + 1
  end
  if (lower_even > half) <> sent_em[k]
    let pam3_errors = pam3_errors + 1
  end
  if (upper_odd > half) <> sent_op[k]
    let pam3_errors = pam3_errors + 1
  end
  if (lower_odd > half) <> sent_om[k]
    let pam3_errors = pam3_errors + 1
  end
  let k = k + 1
end

let loop_ps = loop*1e12
let margin_mv = margin*1e3
echo "loop_ps = $&loop_ps"
echo "errors = $&errors"
echo "mode_errors = $&mode_errors"
echo "margin_mv = $&margin_mv"
echo "pam3_errors = $&pam3_errors"
.endc
.end
