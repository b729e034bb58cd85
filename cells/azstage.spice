.subckt azstage col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb ib vdd vss

xota vref sn drv ib vdd vss ota
xarray ip sn fp g0 g1 g2 g3 g4 vref vdd vss cap_array
xswitches col vref_col ip sn fp out vref az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb vdd vss az_switches

.ends azstage
