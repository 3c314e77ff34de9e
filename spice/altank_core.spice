* altank_core: cross-coupled pair, varactor and band bank on one tank

.subckt altank_core tankp tankn vbt en vtune b1 b0 vdd vss
xpair tankp tankn vbt en vss altank_pair
xvaractor tankp tankn vtune vss altank_varactor
xbank tankp tankn b1 b0 vdd vss en altank_bank

* fixed tank capacitance, 0.44 pF differential, sets the band position
* two plates turned opposite ways keep the bottom-plate load symmetric
xfixp tankp tankn cap_cmim w=12.0e-6 l=12.0e-6
xfixn tankn tankp cap_cmim w=12.0e-6 l=12.0e-6

* supply decoupling at the centre tap, about 44 pF, which resonates with the
* package's 1 nH near 0.75 GHz, well below f0; the varactor's common-mode
* charge at 2 f0 put 11 mV of ripple on the tap at mid tune with half of it
xsupply1 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply2 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply3 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply4 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply5 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply6 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply7 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply8 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply9 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply10 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply11 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply12 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply13 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply14 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply15 vdd vss cap_cmim w=43e-6 l=43e-6
xsupply16 vdd vss cap_cmim w=43e-6 l=43e-6

.ends altank_core
