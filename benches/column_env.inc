* bench supply and references of the whole column

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
cdecouple vdd 0 100p
iiref vdd iref dc 1u

vvref vref_source 0 0.75
rvref vref_source vref 200
cvref vref 0 20p
vvrefcol vref_col_source 0 0.75
rvrefcol vref_col_source vref_col 1k
cvrefcol vref_col 0 5p
vvth vth_source 0 1.0
rvth vth_source vth 500
cvth vth 0 5p
vvtl vtl_source 0 0.9
rvtl vtl_source vtl 500
cvtl vtl 0 5p

* photodiode capacitance; each deck adds its own photocurrent
cpd pd 0 80f

vsel sel_source 0 {vdd}
rsel sel_source sel 1k
