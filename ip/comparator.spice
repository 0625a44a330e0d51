* StrongARM comparator

.subckt comparator INP INN CLKH Q VDDA VSSA

* Clocked tail
XMtail tail CLKH VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2 $ resets in ns, no bias line

* Input pair
XMinp x INP tail VSSA sg13_hv_nmos w=10u l=1u ng=2 $ 10 um2, 3.1 mV pair sigma
XMinn y INN tail VSSA sg13_hv_nmos w=10u l=1u ng=2 $ 10 um2, 3.1 mV pair sigma

* Regenerative latch
XMna outa outb x VSSA sg13_hv_nmos w=4u l=1u $ 4 um2, divided by the pair gain
XMnb outb outa y VSSA sg13_hv_nmos w=4u l=1u $ 4 um2, divided by the pair gain
XMpa outa outb VDDA VDDA sg13_hv_pmos w=4u l=1u $ 4 um2, 4.5 mV um PMOS
XMpb outb outa VDDA VDDA sg13_hv_pmos w=4u l=1u $ 4 um2, 4.5 mV um PMOS

* Precharge while CLKH is low
XMra outa CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ precharge only, small to keep the latch nodes light
XMrb outb CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ precharge only, small to keep the latch nodes light
XMrx x CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ clears the pair drains, no memory
XMry y CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ clears the pair drains, no memory

* Buffer the latch outputs
* The SR latch loads its set and reset inputs differently in each state, which
* showed as 40 mV of hysteresis when it hung on outa and outb directly.
XMbap sa outa VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u $ smallest gate, the same load on outa and outb
XMban sa outa VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u $ smallest gate, the same load on outa and outb
XMbbp sb outb VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u $ smallest gate, the same load on outa and outb
XMbbn sb outb VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u $ smallest gate, the same load on outa and outb
XMcap san sa VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ twice the first stage, drives the SR latch
XMcan san sa VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ twice the first stage, drives the SR latch
XMcbp sbn sb VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ twice the first stage, drives the SR latch
XMcbn sbn sb VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ twice the first stage, drives the SR latch

* SR latch holds Q through precharge; 1u devices, it drives only the
* level_down input
XMs1p Q san VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMs2p Q qb VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMs1n Q san s1 VSSA sg13_hv_nmos w=1u l=0.45u
XMs2n s1 qb VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMr1p qb sbn VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMr2p qb Q VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMr1n qb sbn r1 VSSA sg13_hv_nmos w=1u l=0.45u
XMr2n r1 Q VSSA VSSA sg13_hv_nmos w=1u l=0.45u

.ends comparator
