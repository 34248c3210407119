* row_driver: the row drivers of the macro, made of its leaf blocks
.subckt row_driver slsel0 slsel1 slsel2 slsel3 prog rwsel0 rwsel1 rwsel2 rwsel3 hold
+ slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 rwl0 rwl1 rwl2 rwl3 v2v vdd vddd vss
xsl slsel0 slsel1 slsel2 slsel3 prog hold
+ slpb0 slpb1 slpb2 slpb3 slnd0 slnd1 slnd2 slnd3 vdd vddd vss sl_driver
xwl rwsel0 rwsel1 rwsel2 rwsel3 hold rwl0 rwl1 rwl2 rwl3 v2v vddd vss wordline_driver
.ends row_driver
