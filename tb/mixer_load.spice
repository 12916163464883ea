.subckt mixer_load outp outn vdd gnd
* RF input of a 4-phase, 25% duty-cycle passive mixer into a 10 kohm baseband
* (Andrews and Molnar, IEEE Trans. Circuits and Systems I, 2010), per side to vdd:
*   Zin = Rsw + (gamma Zbb || Zsh), gamma = 2/pi^2, so gamma Zbb = 2.03 kohm
*   Zsh = 1 / sum over n = 3, 5 .. 31 of 1 / (n^2 (Zt(n fLO) + Rsw))
* Zt is the LNA output tank seen by the switches (8.5 nH coil, cascode drains and
* 150 fF of switch capacitance), simulated at n x 2.44 GHz at tt. With Rsw = 100 ohm,
* Zsh = 479 - j168 ohm, placed as 538 ohm || 42.5 fF, and Zin = 495 - j109 ohm
* (519 ohm || 28 fF) at 2.44 GHz. The tank is nearly a short at the harmonics, so Zsh
* sits near 4.3 Rsw and small switches matter (20 ohm ones would give about 140 ohm).
* Orders above 31 would lower the load by about 5%.

* SWITCHES
XRswp outp mp gnd rppd w=4u l=1.27u  ; Rsw 100 ohm
XRswn outn mn gnd rppd w=4u l=1.27u
XCswp outp gnd cap_cmim w=9.95u l=9.95u  ; 150 fF
XCswn outn gnd cap_cmim w=9.95u l=9.95u

* BASEBAND
XRbbp mp vdd gnd rppd w=1u l=7.57u  ; gamma Zbb 2.03 kohm
XRbbn mn vdd gnd rppd w=1u l=7.57u

* HARMONIC SHUNT
XRshp mp vdd gnd rppd w=2u l=3.88u  ; 538 ohm
XRshn mn vdd gnd rppd w=2u l=3.88u
XCshp mp vdd cap_cmim w=5.27u l=5.27u  ; 42.5 fF
XCshn mn vdd cap_cmim w=5.27u l=5.27u
.ends mixer_load
