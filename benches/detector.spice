* Detector and bench references

* 100 fF PIN detector with its leakage
* The leakage flows through a diode whose sense source is copied into the input, so the
* same current also carries its full shot noise (2 q I) into .noise.
.subckt detector in vss params: ileak=0
cdet in vss 100f
xpad in vss cparasitic c=15f $ bump pad, which the drawn core leaves out
ibias vss anode dc {ileak}
chold anode vss 1u
dshot anode sense dshot
vsense sense vss 0
fcopy vss in vsense 1
.model dshot d is=1e-14 n=1
.ends detector

* Collection pulse of q electrons, 10 ns with 1 ns edges, starting at t0
.subckt charge in vss params: q=2000 t0=1u
ipulse vss in pulse(0 {q*1.602176634e-19/9e-9} {t0} 1n 1n 8n 1)
.ends charge

* DC reference with a real source impedance
.subckt reference out vss params: v=0.5
vsource level vss {v}
rsource level out 2k
.ends reference

* Strobe through a kit buffer on vddd, from a bench waveform with 100 ps edges
.subckt strobe in out vddd vss
xbuffer out in vddd vss sg13g2_buf_2
.ends strobe
