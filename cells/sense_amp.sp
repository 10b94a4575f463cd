* Sense amplifier
.subckt sense_amp RBL RBLB SAE VSS
XMN1 RBL RBLB tail VSS sg13_lv_nmos w=0.5u l=0.5u $ gm/ID tables: 4 uA/um at ss 0.45 V, W L of 0.25 um2 for 8 mV offset sigma
XMN2 RBLB RBL tail VSS sg13_lv_nmos w=0.5u l=0.5u $ as XMN1
XMN3 tail SAE VSS VSS sg13_lv_nmos w=0.3u l=0.18u $ gm/ID tables: 0.3 uA at ss_cold, 0.5 nA off at ff_hot (best on/off near L=0.2)
.ends sense_amp
