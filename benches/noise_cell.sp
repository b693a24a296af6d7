Hilat delay cell output noise current at points across one switching event

* CELL WITH EVERY PORT HELD
* each output is held at its transient level, so the current into its source is the cell's own
* noise current at that instant. op and on read it, and d is their difference for the correlation.
.subckt held_cell op on d vdd inp=0 inn=0 outp=0 outn=0 vbn=0 vbp=0
Vinp ip 0 {inp}
Vinn in 0 {inn}
Voutp xp 0 {outp}
Voutn xn 0 {outn}
Vbn bn 0 {vbn}
Vbp bp 0 {vbp}
Xcell ip in xp xn bn bp vdd 0 dcell
Hp op 0 Voutp 1
Hn on 0 Voutn 1
Ed d 0 op on 1
.ends held_cell

Vdd vdd 0 {vdd}
* noise input only, no path to any output
Vinput input 0 dc 0 ac 1

* BIAS POINTS
X1 p1 n1 d1 vdd held_cell inp={cell_inp1} inn={cell_inn1} outp={cell_outp1} outn={cell_outn1} vbn={cell_vbn1} vbp={cell_vbp1}
X2 p2 n2 d2 vdd held_cell inp={cell_inp2} inn={cell_inn2} outp={cell_outp2} outn={cell_outn2} vbn={cell_vbn2} vbp={cell_vbp2}
X3 p3 n3 d3 vdd held_cell inp={cell_inp3} inn={cell_inn3} outp={cell_outp3} outn={cell_outn3} vbn={cell_vbn3} vbp={cell_vbp3}
X4 p4 n4 d4 vdd held_cell inp={cell_inp4} inn={cell_inn4} outp={cell_outp4} outn={cell_outn4} vbn={cell_vbn4} vbp={cell_vbp4}
X5 p5 n5 d5 vdd held_cell inp={cell_inp5} inn={cell_inn5} outp={cell_outp5} outn={cell_outn5} vbn={cell_vbn5} vbp={cell_vbp5}
X6 p6 n6 d6 vdd held_cell inp={cell_inp6} inn={cell_inn6} outp={cell_outp6} outn={cell_outn6} vbn={cell_vbn6} vbp={cell_vbp6}
X7 p7 n7 d7 vdd held_cell inp={cell_inp7} inn={cell_inn7} outp={cell_outp7} outn={cell_outn7} vbn={cell_vbn7} vbp={cell_vbp7}
X8 p8 n8 d8 vdd held_cell inp={cell_inp8} inn={cell_inn8} outp={cell_outp8} outn={cell_outn8} vbn={cell_vbn8} vbp={cell_vbp8}
X9 p9 n9 d9 vdd held_cell inp={cell_inp9} inn={cell_inn9} outp={cell_outp9} outn={cell_outn9} vbn={cell_vbn9} vbp={cell_vbp9}
X10 p10 n10 d10 vdd held_cell inp={cell_inp10} inn={cell_inn10} outp={cell_outp10} outn={cell_outn10} vbn={cell_vbn10} vbp={cell_vbp10}

.control
set numdgt=8
foreach k 1 2 3 4 5 6 7 8 9 10
foreach out p n d
noise v($out$k) Vinput dec 10 1k 10g
setplot previous
wrdata noise_cell_$out$k onoise_spectrum
setplot const
end
end
rusage time
.endc
.end
