.subckt logread_column pd sel col out vref vref_col vth vtl az azc absmode g0 g1 g2 g3 g4 cmp_clk cmp_out iref vdd vss

* bias
xbias iref vbp_pix vbn_col vcn_col ib_ota ib_buf ib_cmp vdd vss bias

* active pixel at the far end of the column
xpixel pd sel col_far vbp_pix vdd vss pixel
xload col_far col vss column_load
xsink col vbn_col vcn_col vss column_sink

* switch phases
xphases az azc absmode az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb
+ azc_e azc_eb azc_d azc_db cmp cmpb vdd vss phases

* auto-zeroed gain stage and output buffer
xstage col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb
+ smp_col smp_colb smp_ref smp_refb ib_ota vdd vss azstage
xbuffer drv out ib_buf vdd vss buffer

* trim comparator
xcmp out vth vtl azc_e azc_eb azc_d azc_db cmp cmpb cmp_clk cmp_out ib_cmp vdd vss comparator

.ends logread_column
