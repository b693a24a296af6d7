.subckt div4 clk clk_div vdd vss

* FIRST DIVIDE-BY-2
* TSPC flip-flop with its inverted output fed back to its input
XMP1 firsttop half vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2 firsta clk firsttop vdd sg13_lv_pmos w=1u l=0.13u
XMN3 firsta half vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP4 firstb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN5 firstb firsta firstmid vss sg13_lv_nmos w=1u l=0.13u
XMN6 firstmid clk vss vss sg13_lv_nmos w=1u l=0.13u
XMP7 half firstb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN8 half firstb firstlow vss sg13_lv_nmos w=1u l=0.13u
XMN9 firstlow clk vss vss sg13_lv_nmos w=1u l=0.13u

* SECOND STAGE CLOCK
XMN10 halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP11 halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN12 halfclk halfb vss vss sg13_lv_nmos w=0.8u l=0.13u
XMP13 halfclk halfb vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* SECOND DIVIDE-BY-2
XMP14 secondtop quarter vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP15 seconda halfclk secondtop vdd sg13_lv_pmos w=1u l=0.13u
XMN16 seconda quarter vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP17 secondb halfclk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN18 secondb seconda secondmid vss sg13_lv_nmos w=1u l=0.13u
XMN19 secondmid halfclk vss vss sg13_lv_nmos w=1u l=0.13u
XMP20 quarter secondb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN21 quarter secondb secondlow vss sg13_lv_nmos w=1u l=0.13u
XMN22 secondlow halfclk vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT BUFFER
XMN23 quarterb quarter vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP24 quarterb quarter vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN25 clk_div quarterb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMP26 clk_div quarterb vdd vdd sg13_lv_pmos w=3u l=0.13u

.ends div4
