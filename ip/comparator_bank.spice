* Comparator bank

.subckt comparator_bank vout vref clk vin vss
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7

* Threshold ladder
Xladder vout vref vss sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 ladder

* Comparators, lowest threshold first
Xcmp0 clk sp0 sn0 outp0 outn0 vin vss strongarm
Xcmp1 clk sp1 sn1 outp1 outn1 vin vss strongarm
Xcmp2 clk sp2 sn2 outp2 outn2 vin vss strongarm
Xcmp3 clk sp3 sn3 outp3 outn3 vin vss strongarm
Xcmp4 clk sp4 sn4 outp4 outn4 vin vss strongarm
Xcmp5 clk sp5 sn5 outp5 outn5 vin vss strongarm
Xcmp6 clk sp6 sn6 outp6 outn6 vin vss strongarm
Xcmp7 clk sp7 sn7 outp7 outn7 vin vss strongarm

.ends comparator_bank
