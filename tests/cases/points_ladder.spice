* The ladder as xschem netlists cells/ladder.sch, its transistors left out: input of tests/test_points.py
.subckt ladder VDD VSS PG TH1 TH2 TH3 TH4 T0 T1 T2 T3 T4
XRA1 VSS TH1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 mult=1 m=1
XRA2 TH1 TH2 VSS sky130_fd_pr__res_high_po w=0.35 l=63.9 mult=1 m=1
XRA3 TH2 TH3 VSS sky130_fd_pr__res_high_po w=0.35 l=73.3 mult=1 m=1
XRA4 TH3 TH4 VSS sky130_fd_pr__res_high_po w=0.35 l=76.4 mult=1 m=1
XRA5 TH4 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=135.1 mult=1 m=1
XRT1 VSS T1 VSS sky130_fd_pr__res_high_po w=0.35 l=45.75 mult=1 m=1
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=22.39 mult=1 m=1
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=22.39 mult=1 m=1
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=92.47 mult=1 m=1
R0 VSS T0 sky130_fd_pr__res_generic_m1 w=1 l=1 m=1
.ends ladder
