* a top whose timer instance has its pins in another order (VSS first)
.subckt chebbiref_ana VDD VSS IOUT EN SEL0 SEL1 SEL2 SEL3 SEL4 CMP0 CMP1 CMP2 CMP3 ITMR TEN
Xout    VDD VSS PG PX PT IOUT outmirror
Xtimer  VSS VDD PG PX PT TEN ITMR timer
.ends chebbiref_ana
