* extracted-style netlist with a known answer: bl 2.5 fF, blr 2.5 fF, d 0.75 fF, db 0 fF
.subckt other bl vss
C1 bl vss 100f
.ends
.subckt hembi_column bl blr d db vss
C0 bl vss 1.5f
C1 vss bl 0.5fF
C2 blr bl 0.5e-15
C3 blr vss
+ 2f
C4 d vss 750a
M0 d db vss vss nfet w=1 l=1
.ends
