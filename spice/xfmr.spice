.subckt xfmr p1 p2 s1 s2  ; p1 and s1 dotted
.param l=3.5n k=0.83 q=8 fq=2.4g fsr=4.5g tc=3.8e-3
.param cw={1/(39.4784176*fsr*fsr*l)}
.param xq={6.28318531*fq*l} bq={6.28318531*fq*cw}

* SERIES RESISTANCE
* Solved so that Im Z / Re Z = q at fq with the other winding open. The open winding
* still closes a loop through its own capacitance and reflects m^2 / Z2 into the
* driven one, so the uncoupled value is refined by three fixed-point steps.
.param xloop={xq-1/bq} mm={k*k*xq*xq}
.param r0={(sqrt(q*q+4*bq*(xq-bq*xq*xq))-q)/(2*bq)}
.param d0={r0*r0+xloop*xloop} x0={xq-mm*xloop/d0}
.param r1={(sqrt(q*q+4*bq*(x0-bq*x0*x0))-q)/(2*bq)/(1+mm/d0)}
.param d1={r1*r1+xloop*xloop} x1={xq-mm*xloop/d1}
.param r2={(sqrt(q*q+4*bq*(x1-bq*x1*x1))-q)/(2*bq)/(1+mm/d1)}
.param d2={r2*r2+xloop*xloop} x2={xq-mm*xloop/d2}
.param rs={(sqrt(q*q+4*bq*(x2-bq*x2*x2))-q)/(2*bq)/(1+mm/d2)}

* PRIMARY
Lp p1 pm {l}
Rp pm p2 {rs} tc1={tc}
Xcp p1 p2 cparasitic c={cw}

* SECONDARY
Ls s1 sm {l}
Rs sm s2 {rs} tc1={tc}
Xcs s1 s2 cparasitic c={cw}

Kps Lp Ls {k}
.ends xfmr
