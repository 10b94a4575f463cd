* Level shifter
.subckt level_shifter IN OE OUT VDD VDDH VSS

* input inverter
XMPI inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.35u $ L 0.35 gives 2.8x the ss current of L 0.13 at a fifth of its ff leakage
XMNI inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.18u $ 0.69 uA/um at ss, 1.3 nA/um off at ff, leaks into VDD in standby

* pull-down pair
XMN1 x inb foot VSS sg13_lv_nmos w=0.3u l=0.5u $ L 0.5 is the peak of the reverse short-channel curve, 3.4 uA/um at ss 0.45 V
XMN2 y IN foot VSS sg13_lv_nmos w=0.3u l=0.5u $ as XMN1, about 1 uA at sf_cold, which the mirror never opposes

* enable footer and current limit
XMNE foot OE limit VSS sg13_lv_nmos w=0.5u l=0.13u $ gate at VDDH, so it drops a few mV at the pull-down current
XR1 limit VSS VSS rsil w=0.5u l=200u $ 2.7 kOhm of source degeneration, ff_hot peak from 12 to 9 uA, 0.2% delay at ss_cold

* Wilson mirror
XMPA x z VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u $ mirror devices run above threshold at VDDH, so minimum L
XMPB z z VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u $ diode, equal to XMPA for a 1:1 copy
XMPC y x z VDDH sg13_lv_pmos w=0.3u l=0.13u $ carries the copied current into y

* Hold y high with OE low, so that OUT is low and the footer stops all current.
XMPE y OE VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u $ minimum, charges only y

* output inverter
* y settles one subthreshold VSG below VDDH, so the inverter PMOS is kept small to copy
* only a fraction of the mirror tail, and its NMOS wins at every corner.
XMPO OUT y VDDH VDDH sg13_lv_pmos w=0.15u l=0.13u $ 10 fF in under 1 ns at ss_cold
XMNO OUT y VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ trip point below the y level reached within 10 ns at ss_cold
.ends
