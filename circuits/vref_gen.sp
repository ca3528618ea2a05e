.subckt vref_gen vref vdd vss

* DIVIDER
* Ten equal high-poly units, three above VREF and seven below, so the heads, the sheet
* resistance and the temperature coefficient all cancel in the ratio. Units of unequal
* length would leave the head resistance (about 160 ohm each) in the ratio.
* 4.5 kohm a unit at tt, 45 kohm in all: 72 uW at 1.8 V, 95 uW at ff_cold (1.89 V, res low, -40 C).
* The total is as low as the power allows, because the preamp's attenuators draw a
* mismatch-dependent current from VREF through its 9.5 kohm source resistance.
* W = 2 um keeps a unit's mismatch near 0.3 % at 1 sigma, so the ratio's 3 sigma is about 0.2 %.
xru1 vdd nt1 vss sky130_fd_pr__res_high_po w=2 l=26.5
xru2 nt1 nt2 vss sky130_fd_pr__res_high_po w=2 l=26.5
xru3 nt2 vref vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd1 vref nb1 vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd2 nb1 nb2 vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd3 nb2 nb3 vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd4 nb3 nb4 vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd5 nb4 nb5 vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd6 nb5 nb6 vss sky130_fd_pr__res_high_po w=2 l=26.5
xrd7 nb6 vss vss sky130_fd_pr__res_high_po w=2 l=26.5

* DECOUPLING
* Split 70/30 to the rails like the divider, so VREF follows a VDDQ step without waiting for
* the 9.5 kohm source resistance. Bottom plates (c1) go to the rails to keep their
* parasitic off VREF.
xctop vref vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.37 pF at tt
xcbot vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.52 pF at tt, least step error with the preamp as load
cw_vref vref vss 10f  $ wire, about 100 um to the preamp

.ends
