* ----------------------------------------------------------------------
* drv_last.spice  Last gate-drive stage, one gated leg a slice
* ----------------------------------------------------------------------
* Each leg is a NOR of the drive (in, low while the switch conducts)
* and its slice's disable (off), so an enabled slice's gate follows the
* inverse of in and a disabled slice's gate is held low. off comes from
* a latch clocked by in itself, transparent only while in is high and
* the switch is off, so a slice starts and stops on whole cycles.
* Every device sits on vchain of drv_rail, a little below the vdrv pin.
* Leg fingers are 5 um, with drain strips 0.29 um wide and shared.

.subckt drv_last in amp0 amp1 amp2 amp3 gate0 gate1 gate2 gate3 vdrv vss

* ----------------------------------------------------------------------
* Latch clock
* ----------------------------------------------------------------------
xclkn     inb    in     vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ second phase of the latches' clock
xclkp     inb    in     vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet for equal edges

* ----------------------------------------------------------------------
* Slice 0
* ----------------------------------------------------------------------
* input, from the vdrv pin onto vchain
xinb0n    ampr0  amp0   vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ thick oxide, because the pin's high level is vdrv, above vchain
xinb0p    ampr0  amp0   vdrv   vdrv  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ four times the nfet; charges the filter fast enough at ss_cold, where the thick pfet's drive is least
xfilt0    ampr0  ampb0  vss    sky130_fd_pr__res_high_po_0p35 l=5   $ about 5 k, with the MIM below a 0.16 ns low-pass, so the pin's edge through the input's Cgd stays off ampb
xslow0    ampb0  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF
xbuf0n    ampin0 ampb0  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ back to the pin's sense at the rail's levels
xbuf0p    ampin0 ampb0  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* latch, transparent while in is high
xtin0n    held0  in     ampin0 vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input gate, open while in is high
xtin0p    held0  inb    ampin0 vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet, so the pair passes both levels alike
xkeep0    held0  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF, three times the node's own, so the clock edges lift it by less than 0.05 V above the rail
xinv0n    heldb0 held0  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives only the feedback inverter
xinv0p    heldb0 held0  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xfbi0n    en0    heldb0 vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives the feedback gate and the off buffer
xfbi0p    en0    heldb0 vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xtfb0n    held0  inb    en0    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ feedback gate, closed while in is low
xtfb0p    held0  in     en0    vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* disable, into the leg
xoff0n    off0   en0    vss    vss   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ charges the leg's enable pfet and hold nfet within a quarter cycle
xoff0p    off0   en0    vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78   $ 2.2 times the nfet
* leg
xpull0    gate0  in     vss    vss   sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.25 as=2.33 pd=32.4 ps=33.5   $ 3.3 % of the 450 um pulldown, in proportion to the slice
xhold0    gate0  off0   vss    vss   sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.25 as=2.33 pd=32.4 ps=33.5   $ holds a disabled gate when the other slices pull the drain down
xpen0     mid0   off0   vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=18.0 as=18.60 pd=259.2 ps=267.6   $ three times the switching pfet, see xpush0
xmid0n    mid0   off0   vss    vss   sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.2 as=2.33 pd=32.4 ps=33.5   $ holds mid at vss in a disabled slice, so that off's rising edge through the enable pfet cannot lift it above the rail
xpush0    gate0  in     mid0   vdrv  sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.0 as=6.20 pd=86.4 ps=89.2   $ twice the share of slice 0, whose drain current at the first cycle after a step to code 1 lifts its gate through Cgd

* ----------------------------------------------------------------------
* Slice 1
* ----------------------------------------------------------------------
* input, from the vdrv pin onto vchain
xinb1n    ampr1  amp1   vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ thick oxide, because the pin's high level is vdrv, above vchain
xinb1p    ampr1  amp1   vdrv   vdrv  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ four times the nfet; charges the filter fast enough at ss_cold, where the thick pfet's drive is least
xfilt1    ampr1  ampb1  vss    sky130_fd_pr__res_high_po_0p35 l=5   $ about 5 k, with the MIM below a 0.16 ns low-pass, so the pin's edge through the input's Cgd stays off ampb
xslow1    ampb1  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF
xbuf1n    ampin1 ampb1  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ back to the pin's sense at the rail's levels
xbuf1p    ampin1 ampb1  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* latch, transparent while in is high
xtin1n    held1  in     ampin1 vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input gate, open while in is high
xtin1p    held1  inb    ampin1 vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet, so the pair passes both levels alike
xkeep1    held1  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF, three times the node's own, so the clock edges lift it by less than 0.05 V above the rail
xinv1n    heldb1 held1  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives only the feedback inverter
xinv1p    heldb1 held1  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xfbi1n    en1    heldb1 vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives the feedback gate and the off buffer
xfbi1p    en1    heldb1 vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xtfb1n    held1  inb    en1    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ feedback gate, closed while in is low
xtfb1p    held1  in     en1    vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* disable, into the leg
xoff1n    off1   en1    vss    vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ charges the leg's enable pfet and hold nfet within a quarter cycle
xoff1p    off1   en1    vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18   $ 2.2 times the nfet
* leg
xpull1    gate1  in     vss    vss   sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=13 ad=9.75 as=10.07 pd=140.4 ps=144.9   $ 14.4 % of the 450 um pulldown, in proportion to the slice
xhold1    gate1  off1   vss    vss   sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=13 ad=9.75 as=10.07 pd=140.4 ps=144.9   $ holds a disabled gate when the other slices pull the drain down
xpen1     mid1   off1   vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=170 l=0.15 nf=34 ad=25.5 as=26.35 pd=367.2 ps=379.1   $ static, twice the switching pfet so the pair pulls up as 450 um alone
xmid1n    mid1   off1   vss    vss   sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.0 as=3.10 pd=43.2 ps=44.6   $ holds mid at vss in a disabled slice, so that off's rising edge through the enable pfet cannot lift it above the rail
xpush1    gate1  in     mid1   vdrv  sky130_fd_pr__pfet_01v8 w=85 l=0.15 nf=17 ad=12.75 as=13.18 pd=183.6 ps=189.6   $ 1.33 times the pulldown, in series with the enable pfet

* ----------------------------------------------------------------------
* Slice 2
* ----------------------------------------------------------------------
* input, from the vdrv pin onto vchain
xinb2n    ampr2  amp2   vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ thick oxide, because the pin's high level is vdrv, above vchain
xinb2p    ampr2  amp2   vdrv   vdrv  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ four times the nfet; charges the filter fast enough at ss_cold, where the thick pfet's drive is least
xfilt2    ampr2  ampb2  vss    sky130_fd_pr__res_high_po_0p35 l=5   $ about 5 k, with the MIM below a 0.16 ns low-pass, so the pin's edge through the input's Cgd stays off ampb
xslow2    ampb2  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF
xbuf2n    ampin2 ampb2  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ back to the pin's sense at the rail's levels
xbuf2p    ampin2 ampb2  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* latch, transparent while in is high
xtin2n    held2  in     ampin2 vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input gate, open while in is high
xtin2p    held2  inb    ampin2 vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet, so the pair passes both levels alike
xkeep2    held2  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF, three times the node's own, so the clock edges lift it by less than 0.05 V above the rail
xinv2n    heldb2 held2  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives only the feedback inverter
xinv2p    heldb2 held2  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xfbi2n    en2    heldb2 vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives the feedback gate and the off buffer
xfbi2p    en2    heldb2 vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xtfb2n    held2  inb    en2    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ feedback gate, closed while in is low
xtfb2p    held2  in     en2    vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* disable, into the leg
xoff2n    off2   en2    vss    vss   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ charges the leg's enable pfet and hold nfet within a quarter cycle
xoff2p    off2   en2    vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 ad=3.828 as=3.828 pd=26.98 ps=26.98   $ 2.2 times the nfet
* leg
xpull2    gate2  in     vss    vss   sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=25 ad=18.75 as=19.38 pd=270.0 ps=278.8   $ 27.8 % of the 450 um pulldown, in proportion to the slice
xhold2    gate2  off2   vss    vss   sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=25 ad=18.75 as=19.38 pd=270.0 ps=278.8   $ holds a disabled gate when the other slices pull the drain down
xpen2     mid2   off2   vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=340 l=0.15 nf=68 ad=51.0 as=52.7 pd=734.4 ps=758.2   $ static, twice the switching pfet so the pair pulls up as 450 um alone
xmid2n    mid2   off2   vss    vss   sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.0 as=6.20 pd=86.4 ps=89.2   $ holds mid at vss in a disabled slice, so that off's rising edge through the enable pfet cannot lift it above the rail
xpush2    gate2  in     mid2   vdrv  sky130_fd_pr__pfet_01v8 w=170 l=0.15 nf=34 ad=25.5 as=26.35 pd=367.2 ps=379.1   $ 1.33 times the pulldown, in series with the enable pfet

* ----------------------------------------------------------------------
* Slice 3
* ----------------------------------------------------------------------
* input, from the vdrv pin onto vchain
xinb3n    ampr3  amp3   vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ thick oxide, because the pin's high level is vdrv, above vchain
xinb3p    ampr3  amp3   vdrv   vdrv  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ four times the nfet; charges the filter fast enough at ss_cold, where the thick pfet's drive is least
xfilt3    ampr3  ampb3  vss    sky130_fd_pr__res_high_po_0p35 l=5   $ about 5 k, with the MIM below a 0.16 ns low-pass, so the pin's edge through the input's Cgd stays off ampb
xslow3    ampb3  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF
xbuf3n    ampin3 ampb3  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ back to the pin's sense at the rail's levels
xbuf3p    ampin3 ampb3  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* latch, transparent while in is high
xtin3n    held3  in     ampin3 vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input gate, open while in is high
xtin3p    held3  inb    ampin3 vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet, so the pair passes both levels alike
xkeep3    held3  vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 32 fF, three times the node's own, so the clock edges lift it by less than 0.05 V above the rail
xinv3n    heldb3 held3  vss    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, it drives only the feedback inverter
xinv3p    heldb3 held3  vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
xfbi3n    en3    heldb3 vss    vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the minimum, it drives slice 3's four-row off buffer
xfbi3p    en3    heldb3 vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38   $ 2.2 times the nfet
xtfb3n    held3  inb    en3    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ feedback gate, closed while in is low
xtfb3p    held3  in     en3    vdrv  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 2.2 times the nfet
* disable, into the leg
xoff3n    off3   en3    vss    vss   sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ charges the leg's enable pfet and hold nfet within a quarter cycle
xoff3p    off3   en3    vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=26.4 l=0.15 ad=7.656 as=7.656 pd=53.38 ps=53.38   $ 2.2 times the nfet
* leg
xpull3    gate3  in     vss    vss   sky130_fd_pr__nfet_01v8 w=245 l=0.15 nf=49 ad=36.75 as=37.98 pd=529.2 ps=546.4   $ 54.4 % of the 450 um pulldown, in proportion to the slice
xhold3    gate3  off3   vss    vss   sky130_fd_pr__nfet_01v8 w=245 l=0.15 nf=49 ad=36.75 as=37.98 pd=529.2 ps=546.4   $ holds a disabled gate when the other slices pull the drain down
xpen3     mid3   off3   vdrv   vdrv  sky130_fd_pr__pfet_01v8 w=650 l=0.15 nf=130 ad=97.5 as=100.75 pd=1404.0 ps=1449.5   $ static, twice the switching pfet so the pair pulls up as 450 um alone
xmid3n    mid3   off3   vss    vss   sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12.0 as=12.40 pd=172.8 ps=178.4   $ holds mid at vss in a disabled slice, so that off's rising edge through the enable pfet cannot lift it above the rail
xpush3    gate3  in     mid3   vdrv  sky130_fd_pr__pfet_01v8 w=325 l=0.15 nf=65 ad=48.75 as=50.38 pd=702.0 ps=724.8   $ 1.33 times the pulldown, in series with the enable pfet

.ends drv_last
