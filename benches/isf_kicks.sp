Hilat line at its lock point, charge kicks on a cell output
.include isf_line.sp

* SUPPLY, REFERENCE, CONTROL
Vdd vdd 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} 0 80p 80p {0.5/fref-80p} {1/fref})
Vctrl vctrl 0 {vlock}
Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}

* TWO COPIES ON ONE TIME GRID
* the first stays clean, so each kicked edge is compared with its twin and the step-size error cancels
Xref refsrc vctrl b0 b1 r3p r3n r4p r4n r8p r8n rref0 rtap rbn rbp vdd 0 isf_line
Xkick refsrc vctrl b0 b1 k3p k3n k4p k4n k8p k8n kref0 ktap kbn kbp vdd 0 isf_line

* KICKS ON THE CELL4 OUTPUT
* one kick in each half period, so the rising and the falling edge of tap7 each see one
* the triangles are PWL, because a pulse source with zero width holds its peak to the end of the run
Ik1 0 k4p pwl(0 0 {kick1-kick_width} 0 {kick1} {kick_charge/kick_width} {kick1+kick_width} 0)
Ik2 0 k4p pwl(0 0 {kick2-kick_width} 0 {kick2} {kick_charge/kick_width} {kick2+kick_width} 0)
Ik3 0 k4p pwl(0 0 {kick3-kick_width} 0 {kick3} {kick_charge/kick_width} {kick3+kick_width} 0)
Ik4 0 k4p pwl(0 0 {kick4-kick_width} 0 {kick4} {kick_charge/kick_width} {kick4+kick_width} 0)
Ik5 0 k4p pwl(0 0 {kick5-kick_width} 0 {kick5} {kick_charge/kick_width} {kick5+kick_width} 0)
Ik6 0 k4p pwl(0 0 {kick6-kick_width} 0 {kick6} {kick_charge/kick_width} {kick6+kick_width} 0)
Ik7 0 k4p pwl(0 0 {kick7-kick_width} 0 {kick7} {kick_charge/kick_width} {kick7+kick_width} 0)
Ik8 0 k4p pwl(0 0 {kick8-kick_width} 0 {kick8} {kick_charge/kick_width} {kick8+kick_width} 0)
Ik9 0 k4p pwl(0 0 {kick9-kick_width} 0 {kick9} {kick_charge/kick_width} {kick9+kick_width} 0)
Ik10 0 k4p pwl(0 0 {kick10-kick_width} 0 {kick10} {kick_charge/kick_width} {kick10+kick_width} 0)
Ik11 0 k4p pwl(0 0 {kick11-kick_width} 0 {kick11} {kick_charge/kick_width} {kick11+kick_width} 0)
Ik12 0 k4p pwl(0 0 {kick12-kick_width} 0 {kick12} {kick_charge/kick_width} {kick12+kick_width} 0)
Ik13 0 k4p pwl(0 0 {kick13-kick_width} 0 {kick13} {kick_charge/kick_width} {kick13+kick_width} 0)
Ik14 0 k4p pwl(0 0 {kick14-kick_width} 0 {kick14} {kick_charge/kick_width} {kick14+kick_width} 0)
Ik15 0 k4p pwl(0 0 {kick15-kick_width} 0 {kick15} {kick_charge/kick_width} {kick15+kick_width} 0)
Ik16 0 k4p pwl(0 0 {kick16-kick_width} 0 {kick16} {kick_charge/kick_width} {kick16+kick_width} 0)
Ik17 0 k4p pwl(0 0 {kick17-kick_width} 0 {kick17} {kick_charge/kick_width} {kick17+kick_width} 0)
Ik18 0 k4p pwl(0 0 {kick18-kick_width} 0 {kick18} {kick_charge/kick_width} {kick18+kick_width} 0)
Ik19 0 k4p pwl(0 0 {kick19-kick_width} 0 {kick19} {kick_charge/kick_width} {kick19+kick_width} 0)
Ik20 0 k4p pwl(0 0 {kick20-kick_width} 0 {kick20} {kick_charge/kick_width} {kick20+kick_width} 0)

.csparam period={1/fref}
.csparam stop={stop}
.csparam steps={steps}
.control
set numdgt=12
let tmax = period/steps
save v(refsrc) v(r3p) v(r3n) v(r4p) v(r4n) v(rbn) v(rbp) v(rtap) v(ktap)
tran $&tmax $&stop 0 $&tmax
wrdata isf_kicks v(refsrc) v(r3p) v(r3n) v(r4p) v(r4n) v(rbn) v(rbp) v(rtap) v(ktap)
rusage time
.endc
.end
