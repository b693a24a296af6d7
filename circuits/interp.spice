.subckt interp ap an bp bn c0 c1 c2 c3 c4 c5 c6 c7 outp outn vdd vss

* BIAS
* the diode is five unit tails wide, so each tail carries about 5 uA; the 16 tail gates also hold the node against switching kicks
XRB vdd bias vss rppd w=0.5u l=50u b=0
XMB bias bias vss vss sg13_lv_nmos w=10u l=1u

* MIXING LOADS
* 26 kohm gives a time constant longer than a tap interval, because a shorter one makes the code steps uneven
XRP vdd mixp vss rppd w=0.5u l=50u b=0
XRN vdd mixn vss rppd w=0.5u l=50u b=0

* UNIT 0
* both pairs always carry current and only their drains are steered, so the input buffer load never follows the code
XI0N c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI0P c0b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA0 ta0 bias vss vss sg13_lv_nmos w=2u l=1u
XPA0 dap0 ap ta0 vss sg13_lv_nmos w=0.5u l=0.13u
XNA0 dan0 an ta0 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA0 mixn c0b dap0 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA0 mixp c0b dan0 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA0 vdd c0 dap0 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA0 vdd c0 dan0 vss sg13_lv_nmos w=0.5u l=0.13u
XTB0 tb0 bias vss vss sg13_lv_nmos w=2u l=1u
XPB0 dbp0 bp tb0 vss sg13_lv_nmos w=0.5u l=0.13u
XNB0 dbn0 bn tb0 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB0 mixn c0 dbp0 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB0 mixp c0 dbn0 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB0 vdd c0b dbp0 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB0 vdd c0b dbn0 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 1
XI1N c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI1P c1b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA1 ta1 bias vss vss sg13_lv_nmos w=2u l=1u
XPA1 dap1 ap ta1 vss sg13_lv_nmos w=0.5u l=0.13u
XNA1 dan1 an ta1 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA1 mixn c1b dap1 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA1 mixp c1b dan1 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA1 vdd c1 dap1 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA1 vdd c1 dan1 vss sg13_lv_nmos w=0.5u l=0.13u
XTB1 tb1 bias vss vss sg13_lv_nmos w=2u l=1u
XPB1 dbp1 bp tb1 vss sg13_lv_nmos w=0.5u l=0.13u
XNB1 dbn1 bn tb1 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB1 mixn c1 dbp1 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB1 mixp c1 dbn1 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB1 vdd c1b dbp1 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB1 vdd c1b dbn1 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 2
XI2N c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P c2b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA2 ta2 bias vss vss sg13_lv_nmos w=2u l=1u
XPA2 dap2 ap ta2 vss sg13_lv_nmos w=0.5u l=0.13u
XNA2 dan2 an ta2 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA2 mixn c2b dap2 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA2 mixp c2b dan2 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA2 vdd c2 dap2 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA2 vdd c2 dan2 vss sg13_lv_nmos w=0.5u l=0.13u
XTB2 tb2 bias vss vss sg13_lv_nmos w=2u l=1u
XPB2 dbp2 bp tb2 vss sg13_lv_nmos w=0.5u l=0.13u
XNB2 dbn2 bn tb2 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB2 mixn c2 dbp2 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB2 mixp c2 dbn2 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB2 vdd c2b dbp2 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB2 vdd c2b dbn2 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 3
XI3N c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI3P c3b c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA3 ta3 bias vss vss sg13_lv_nmos w=2u l=1u
XPA3 dap3 ap ta3 vss sg13_lv_nmos w=0.5u l=0.13u
XNA3 dan3 an ta3 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA3 mixn c3b dap3 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA3 mixp c3b dan3 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA3 vdd c3 dap3 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA3 vdd c3 dan3 vss sg13_lv_nmos w=0.5u l=0.13u
XTB3 tb3 bias vss vss sg13_lv_nmos w=2u l=1u
XPB3 dbp3 bp tb3 vss sg13_lv_nmos w=0.5u l=0.13u
XNB3 dbn3 bn tb3 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB3 mixn c3 dbp3 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB3 mixp c3 dbn3 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB3 vdd c3b dbp3 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB3 vdd c3b dbn3 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 4
XI4N c4b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI4P c4b c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA4 ta4 bias vss vss sg13_lv_nmos w=2u l=1u
XPA4 dap4 ap ta4 vss sg13_lv_nmos w=0.5u l=0.13u
XNA4 dan4 an ta4 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA4 mixn c4b dap4 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA4 mixp c4b dan4 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA4 vdd c4 dap4 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA4 vdd c4 dan4 vss sg13_lv_nmos w=0.5u l=0.13u
XTB4 tb4 bias vss vss sg13_lv_nmos w=2u l=1u
XPB4 dbp4 bp tb4 vss sg13_lv_nmos w=0.5u l=0.13u
XNB4 dbn4 bn tb4 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB4 mixn c4 dbp4 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB4 mixp c4 dbn4 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB4 vdd c4b dbp4 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB4 vdd c4b dbn4 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 5
XI5N c5b c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI5P c5b c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA5 ta5 bias vss vss sg13_lv_nmos w=2u l=1u
XPA5 dap5 ap ta5 vss sg13_lv_nmos w=0.5u l=0.13u
XNA5 dan5 an ta5 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA5 mixn c5b dap5 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA5 mixp c5b dan5 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA5 vdd c5 dap5 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA5 vdd c5 dan5 vss sg13_lv_nmos w=0.5u l=0.13u
XTB5 tb5 bias vss vss sg13_lv_nmos w=2u l=1u
XPB5 dbp5 bp tb5 vss sg13_lv_nmos w=0.5u l=0.13u
XNB5 dbn5 bn tb5 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB5 mixn c5 dbp5 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB5 mixp c5 dbn5 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB5 vdd c5b dbp5 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB5 vdd c5b dbn5 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 6
XI6N c6b c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI6P c6b c6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA6 ta6 bias vss vss sg13_lv_nmos w=2u l=1u
XPA6 dap6 ap ta6 vss sg13_lv_nmos w=0.5u l=0.13u
XNA6 dan6 an ta6 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA6 mixn c6b dap6 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA6 mixp c6b dan6 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA6 vdd c6 dap6 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA6 vdd c6 dan6 vss sg13_lv_nmos w=0.5u l=0.13u
XTB6 tb6 bias vss vss sg13_lv_nmos w=2u l=1u
XPB6 dbp6 bp tb6 vss sg13_lv_nmos w=0.5u l=0.13u
XNB6 dbn6 bn tb6 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB6 mixn c6 dbp6 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB6 mixp c6 dbn6 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB6 vdd c6b dbp6 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB6 vdd c6b dbn6 vss sg13_lv_nmos w=0.5u l=0.13u

* UNIT 7
XI7N c7b c7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI7P c7b c7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XTA7 ta7 bias vss vss sg13_lv_nmos w=2u l=1u
XPA7 dap7 ap ta7 vss sg13_lv_nmos w=0.5u l=0.13u
XNA7 dan7 an ta7 vss sg13_lv_nmos w=0.5u l=0.13u
XSPA7 mixn c7b dap7 vss sg13_lv_nmos w=0.5u l=0.13u
XSNA7 mixp c7b dan7 vss sg13_lv_nmos w=0.5u l=0.13u
XDPA7 vdd c7 dap7 vss sg13_lv_nmos w=0.5u l=0.13u
XDNA7 vdd c7 dan7 vss sg13_lv_nmos w=0.5u l=0.13u
XTB7 tb7 bias vss vss sg13_lv_nmos w=2u l=1u
XPB7 dbp7 bp tb7 vss sg13_lv_nmos w=0.5u l=0.13u
XNB7 dbn7 bn tb7 vss sg13_lv_nmos w=0.5u l=0.13u
XSPB7 mixn c7 dbp7 vss sg13_lv_nmos w=0.5u l=0.13u
XSNB7 mixp c7 dbn7 vss sg13_lv_nmos w=0.5u l=0.13u
XDPB7 vdd c7b dbp7 vss sg13_lv_nmos w=0.5u l=0.13u
XDNB7 vdd c7b dbn7 vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT INVERTERS
XOPN outp mixn vss vss sg13_lv_nmos w=0.6u l=0.13u
XOPP outp mixn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XONN outn mixp vss vss sg13_lv_nmos w=0.6u l=0.13u
XONP outn mixp vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends interp
