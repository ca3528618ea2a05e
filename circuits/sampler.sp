.subckt sampler inp inn thp thn ck q qb vdd vss

* CLOCKED TAIL
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong switch, the tail reaches ground early in the evaluation

* INPUT AND THRESHOLD PAIRS
* The threshold pair is a copy of the input pair with its gates crossed, so the flip point is
* exactly thp - thn when both pairs sit at the same common mode.
xinp intp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.5 um2, four input devices at 2 mV rms each with the kit's short-channel mismatch scaling
xinn intn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xinp
xthn intp thn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to the input pair
xthp intn thp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to the input pair

* REGENERATIVE LATCH
xlnset setb rstb intp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for regeneration at ss_cold, 0.6 um2 keeps its share of the offset near 3 mV
xlnrst rstb setb intn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xlnset
xlpset setb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about half the nmos strength
xlprst rstb setb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xlpset

* PRECHARGE
xpcset setb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores in well under 500 ps at ss
xpcrst rstb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcset
xpcintp intp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the memory of the last decision
xpcintn intn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpcintp

* OUTPUT INVERTERS
* Each latch output drives one inverter so that its load does not depend on the held state.
* A NAND latch on the latch outputs made the load follow the last decision and gave a memory offset.
xbsetp set setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the regenerating node
xbsetn set setb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xbsetp
xbrstp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbsetp
xbrstn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as xbsetp

* SR LATCH
* NOR pair, both inputs low during precharge (hold)
xsetn latchb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flips the latch in one gate delay
xsetq latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds latchb low once latch is high
xsetp1 latchbmid latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ stacked pull-up, wide so the output rises within 100 ps at ss
xsetp2 latchb set latchbmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ as xsetp1
xrstn latch rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xrstq latch latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror of the set side
xrstp1 latchmid latchb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ mirror of the set side
xrstp2 latch rst latchmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ mirror of the set side

* OUTPUT BUFFERS
* The latch nodes see equal loads whatever the next stage is, so the output wiring adds no offset.
xoutp q latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ drives a deserialiser or retime latch input and its wire
xoutn q latchb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half the pmos width
xoutbp qb latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04 $ as xoutp
xoutbn qb latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutn

* WIRES
cw_tail tail vss 1f $ wire
cw_intp intp vss 0.5f $ wire
cw_intn intn vss 0.5f $ wire
cw_setb setb vss 1f $ wire
cw_rstb rstb vss 1f $ wire
.ends
