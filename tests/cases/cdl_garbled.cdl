* cdl_garbled.cdl : an NMOS with three nets
*.BIPOLAR
*.RESI = 2000
*.SCALE METER
*.MEGA
.PARAM
*.GLOBAL sub!
*.PIN sub!

.SUBCKT small_tie tie
*.PININFO tie:B
XR0 tie sub! / ptap1 r=169.45m A=5.487n Perim=296.3u w=74.075u l=74.075u
.ENDS

.SUBCKT small_pad pad gate iovdd iovss
*.PININFO pad:B gate:I iovdd:B iovss:B
MN0<1> pad gate iovss sg13_hv_nmos m=1 w=4.4u l=600.0n ng=1
MP0 pad gate iovdd iovdd sg13_hv_pmos m=1 w=266.4u l=600.0n ng=40
MN1 gate pad iovss iovss sg13_lv_nmos m=1 w=3.93u l=130.00n ng=1
DD0 sub! gate dantenna m=1 w=480n l=480n a=230.4f p=1.92u
DD1 gate iovdd dpantenna m=1 w=780.00n l=780.00n a=608.400f p=3.12u
RR0 pad core 586.899 $SUB=sub! $[res_rppd] m=1 l=2u w=1u ps=180n trise=0.0 b=0
RR1 core gate 6.768K $SUB=iovdd $[res_rppd] m=1 l=12.9u w=500n ps=180n 
+ trise=0.0 b=0
XI0 iovss / small_tie
XI1 iovdd small_tie
.ENDS
