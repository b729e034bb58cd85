.subckt phases az azc absmode az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb azc_e azc_eb azc_d azc_db cmp cmpb vdd vss

* az group, early phase release delay
xshold1n shold_1 az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xshold1p shold_1 az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xshold2n shold_2 shold_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xshold2p shold_2 shold_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xshold3n shold_3 shold_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xshold3p shold_3 shold_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xshold4n s_late shold_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xshold4p s_late shold_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xslatebn s_lateb s_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xslatebp s_lateb s_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* az group, non-overlap pair
xsnor1na s_one s_lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xsnor1nb s_one s_two_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xsnor1pa snor1_s s_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xsnor1pb s_one s_two_dly snor1_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xsnor2na s_two s_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xsnor2nb s_two s_one_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xsnor2pa snor2_s s_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xsnor2pb s_two s_one_dly snor2_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xsgap11n sgap1_1 s_one vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap11p sgap1_1 s_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap12n sgap1_2 sgap1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap12p sgap1_2 sgap1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap13n sgap1_3 sgap1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap13p sgap1_3 sgap1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap14n s_one_dly sgap1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap14p s_one_dly sgap1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap21n sgap2_1 s_two vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap21p sgap2_1 s_two vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap22n sgap2_2 sgap2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap22p sgap2_2 sgap2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap23n sgap2_3 sgap2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap23p sgap2_3 sgap2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xsgap24n s_two_dly sgap2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xsgap24p s_two_dly sgap2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel

* az group, early phase
xsearlyna s_early_n az searly_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for two in series
xsearlynb searly_s s_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for two in series
xsearlypa s_early_n az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos
xsearlypb s_early_n s_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos

* az group, outputs
xsean az_e s_early_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xseap az_e s_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xsemn se_m s_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xsemp se_m s_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xsebn az_eb se_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsebp az_eb se_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xsdbn az_db s_one vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsdbp az_db s_one vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xsdmn sd_m s_one vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xsdmp sd_m s_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xsdan az_d sd_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsdap az_d sd_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xsobn ampb s_two vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsobp ampb s_two vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xsomn so_m s_two vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xsomp so_m s_two vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xsoan amp so_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsoap amp so_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges

* input plate selection
xabsbn absmode_b absmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xabsbp absmode_b absmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xrefselna ref_n absmode refsel_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for two in series
xrefselnb refsel_s s_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for two in series
xrefselpa ref_n absmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos
xrefselpb ref_n s_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos
xcolselna col_n absmode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xcolselnb col_n s_two vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xcolselpa colsel_s absmode_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xcolselpb col_n s_two colsel_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xsran smp_ref ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsrap smp_ref ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xsrmn sr_m ref_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xsrmp sr_m ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xsrbn smp_refb sr_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xsrbp smp_refb sr_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xscan smp_col col_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xscap smp_col col_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xscmn sc_m col_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xscmp sc_m col_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xscbn smp_colb sc_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xscbp smp_colb sc_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges

* azc group, early phase release delay
xchold1n chold_1 azc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xchold1p chold_1 azc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xchold2n chold_2 chold_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xchold2p chold_2 chold_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xchold3n chold_3 chold_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xchold3p chold_3 chold_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xchold4n c_late chold_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xchold4p c_late chold_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xclatebn c_lateb c_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xclatebp c_lateb c_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos

* azc group, non-overlap pair
xcnor1na c_one c_lateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xcnor1nb c_one c_two_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xcnor1pa cnor1_s c_lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xcnor1pb c_one c_two_dly cnor1_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xcnor2na c_two c_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xcnor2nb c_two c_one_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xcnor2pa cnor2_s c_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xcnor2pb c_two c_one_dly cnor2_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the nmos for two in series
xcgap11n cgap1_1 c_one vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap11p cgap1_1 c_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap12n cgap1_2 cgap1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap12p cgap1_2 cgap1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap13n cgap1_3 cgap1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap13p cgap1_3 cgap1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap14n c_one_dly cgap1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap14p c_one_dly cgap1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap21n cgap2_1 c_two vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap21p cgap2_1 c_two vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap22n cgap2_2 cgap2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap22p cgap2_2 cgap2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap23n cgap2_3 cgap2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap23p cgap2_3 cgap2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel
xcgap24n c_two_dly cgap2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcgap24p c_two_dly cgap2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, long channel

* azc group, early phase
xcearlyna c_early_n azc cearly_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for two in series
xcearlynb cearly_s c_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for two in series
xcearlypa c_early_n azc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos
xcearlypb c_early_n c_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nmos

* azc group, outputs
xcean azc_e c_early_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xceap azc_e c_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xcemn ce_m c_early_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xcemp ce_m c_early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xcebn azc_eb ce_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xcebp azc_eb ce_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xcdbn azc_db c_one vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xcdbp azc_db c_one vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xcdmn cd_m c_one vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xcdmp cd_m c_one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xcdan azc_d cd_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xcdap azc_d cd_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xcobn cmpb c_two vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xcobp cmpb c_two vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges
xcomn co_m c_two vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, splits off the complement
xcomp co_m c_two vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xcoan cmp co_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to 50 fF of switch gates
xcoap cmp co_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges

.ends phases
