* slicer: StrongARM comparator, data against the DAC reference
.subckt slicer inp ref clk outp outn vdd vss
+ dvt_tail=0 dvt_input=0 dvt_reference=0 dvt_latch_p=0 dvt_latch_n=0 dvt_load_p=0 dvt_load_n=0
+ dvt_reset_sense_p=0 dvt_reset_sense_n=0 dvt_reset_drain_p=0 dvt_reset_drain_n=0
+ dvt_buffer_up_p=0 dvt_buffer_down_p=0 dvt_buffer_up_n=0 dvt_buffer_down_n=0

* The core is slvt throughout. With rvt it took 40 to 47 ps at ss for 10 mV, since a
* three-high stack has little headroom at 0.665 V.

* input pair and tail
Ntail tail clk vss vss nmos_slvt l=20n nfin=10 delvtrand={dvt_tail} $ 10 fins: fast common-mode drop, 10 mV in 13 ps at ss
Ninput drain_p inp tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_input} $ 6 fins: gain for 10 mV, kickback under 5 mV on 200 fF
Nreference drain_n ref tail vss nmos_slvt l=20n nfin=6 delvtrand={dvt_reference} $ 6 fins: matches the input device

* regenerative latch
Nlatch_p sense_p sense_n drain_p vss nmos_slvt l=20n nfin=4 delvtrand={dvt_latch_p} $ 4 fins: sets the regeneration time constant
Nlatch_n sense_n sense_p drain_n vss nmos_slvt l=20n nfin=4 delvtrand={dvt_latch_n} $ 4 fins: sets the regeneration time constant
Nload_p sense_p sense_n vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_load_p} $ 2 fins: restores the winning side, more only loads it
Nload_n sense_n sense_p vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_load_n} $ 2 fins: restores the winning side, more only loads it

* precharge while clk is low
Nreset_sense_p sense_p clk vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_reset_sense_p} $ 2 fins: outputs back to zero within 20 ps at ss
Nreset_sense_n sense_n clk vdd vdd pmos_slvt l=20n nfin=2 delvtrand={dvt_reset_sense_n} $ 2 fins: outputs back to zero within 20 ps at ss
Nreset_drain_p drain_p clk vdd vdd pmos_slvt l=20n nfin=1 delvtrand={dvt_reset_drain_p} $ 1 fin: clears the previous decision, 60 ps to do it
Nreset_drain_n drain_n clk vdd vdd pmos_slvt l=20n nfin=1 delvtrand={dvt_reset_drain_n} $ 1 fin: clears the previous decision, 60 ps to do it

* output buffers: outp rises when inp > ref and outn when inp < ref, both low while clk is low
Nbuffer_up_p outp sense_p vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_buffer_up_p} $ 3 fins: drives one 4-fin stack device in dfe_select
Nbuffer_down_p outp sense_p vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_buffer_down_p} $ 2 fins: light load on the sense node, fast return to zero
Nbuffer_up_n outn sense_n vdd vdd pmos_slvt l=20n nfin=3 delvtrand={dvt_buffer_up_n} $ 3 fins: drives one 4-fin stack device in dfe_select
Nbuffer_down_n outn sense_n vss vss nmos_slvt l=20n nfin=2 delvtrand={dvt_buffer_down_n} $ 2 fins: light load on the sense node, fast return to zero

Ctail tail vss {0.15f*cscale}
Cdrain_p drain_p vss {0.15f*cscale}
Cdrain_n drain_n vss {0.15f*cscale}
Csense_p sense_p vss {0.15f*cscale}
Csense_n sense_n vss {0.15f*cscale}
.ends slicer
