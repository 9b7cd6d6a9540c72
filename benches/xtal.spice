* Bench crystal: 16 MHz fundamental, rated at 10 pF load, with the
* package and board capacitance on each pin. An offset of X ppm scales the
* series frequency by (1 + X ppm) through Lm. The motional current is
* read through vsense.

.subckt xtal XA XB rm=80 offset_ppm=0
lm XA m1 {14.1m / ((1 + offset_ppm * 1e-6) * (1 + offset_ppm * 1e-6))}
cm m1 m2 7f
vsense m2 m3 0
rm m3 XB {rm}
xstatic XA XB xtal_static
.ends xtal

* SHUNT ARM, PACKAGE AND BOARD
.subckt xtal_static XA XB
c0 XA XB 3p
cpin_a XA 0 2.0p
cpin_b XB 0 2.0p
cpin_ab XA XB 0.2p
.ends xtal_static
