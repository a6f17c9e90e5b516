* folded cascode with one booster per side, for the loop-cutting script
.subckt ota inp inn outp outn vcmfb vbp vbpc vbnc vbn vdd vss
XMinp foldn inp tail vdd sg13_lv_pmos w=68u l=0.3u ng=8 m=1
XMncp outp gbp foldp vss sg13_lv_nmos w=160u l=0.3u ng=16 m=1
XMncn outn gbn foldn vss sg13_lv_nmos w=160u l=0.3u ng=16 m=1
XMaop gbp foldp atp vdd sg13_lv_pmos w=40u l=1u ng=2 m=1
XMmop gbp adp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMaon gbn foldn atn vdd sg13_lv_pmos w=40u l=1u ng=2 m=1
XMmon gbn adn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XCbp gbp vss cap_cmim w=6e-6 l=6e-6 mm_ok=1 m=1
C1 gbp foldp 0.4f
.ends
.subckt bias iref vbp
.ends
