.subckt coil a b sub l=4n
.param q=8 fq=2.4g tc=3.8e-3
.param cend={25f*l/1n}
.param xq={6.28318531*fq*l} bq={6.28318531*fq*cend}
* series resistance that gives Im Z / Re Z = q at fq with b grounded, capacitance included
.param rs={(sqrt(q*q+4*bq*(xq-bq*xq*xq))-q)/(2*bq)}

L1 a mid {l}
R1 mid b {rs} tc1={tc}
* substrate capacitance, 25 fF per nH at each end
Xca a sub cparasitic c={cend}
Xcb b sub cparasitic c={cend}
.ends coil
