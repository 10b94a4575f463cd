* Supply decoupling
.subckt decoupling PLUS MINUS
XC1 PLUS MINUS cap_cmim w=29u l=29u $ four give 5.06 pF, so the 250 fC VGND restore at the falling edge droops VDD by 50 mV
XC2 PLUS MINUS cap_cmim w=29u l=29u $ as XC1
XC3 PLUS MINUS cap_cmim w=29u l=29u $ as XC1
XC4 PLUS MINUS cap_cmim w=29u l=29u $ as XC1
.ends
