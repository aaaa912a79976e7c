* DAC1 with its switch array
* Written by hand from the design, never from the layout code. Port order of
* dac1 follows the port table of the DAC1 datasheet, with SEL[k] as SELk.

.include dac1_array.spice

* Inverter
.subckt dac1_inv A Y VDD VSS
MN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
MP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
.ends dac1_inv

* Slow inverter of the turn-on delay
.subckt dac1_inv_slow A Y VDD VSS
MN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 nf=1
MP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 nf=1
.ends dac1_inv_slow

* Inverter of the one-shot's delay
.subckt dac1_inv_delay A Y VDD VSS
MN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1
MP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
.ends dac1_inv_delay

* Two-input NAND
.subckt dac1_nand2 A B Y VDD VSS
MNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
MNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
MPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
MPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
.ends dac1_nand2

* Turn-on delays of both phases, shared by the 12 units
* P1DB falls and P2D rises a delay after their phase rises, and both follow
* their phase back at once.
.subckt dac1_phases PH1 PH2 P1DB P2D VDD VSS
XD1A PH1 D1B VDD VSS dac1_inv_slow
XD1 D1B D1 VDD VSS dac1_inv
XP1 PH1 D1 P1DB VDD VSS dac1_nand2
XD2A PH2 D2B VDD VSS dac1_inv_slow
XD2 D2B D2 VDD VSS dac1_inv
XP2 PH2 D2 P2DB VDD VSS dac1_nand2
XP2D P2DB P2D VDD VSS dac1_inv
.ends dac1_phases

* One-shot of the boost switch
* GF rises with PH2 and falls once the delay inverter has charged CD and its
* capacitor, some tens of ns later. GF stays low until PH2 falls and rises again.
.subckt dac1_one_shot PH2 GF VDD VSS
XB1 PH2 PH2B VDD VSS dac1_inv
XB2 PH2B CD VDD VSS dac1_inv_delay
MC VSS CD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XB3 CD DLYB VDD VSS dac1_inv
XB4 PH2 DLYB GFB VDD VSS dac1_nand2
XB5 GFB GF VDD VSS dac1_inv
.ends dac1_one_shot

* One unit's bottom-plate switches and their driver
* MP is on during delayed PH2 with SEL, MN during delayed PH1 and during
* delayed PH2 without SEL. SEL is steady through PH2, so neither gate glitches.
.subckt dac1_switch BOT SEL P1DB P2D VREFP VREFN VDD VSS
XSELB SEL SELB VDD VSS dac1_inv
XGP P2D SEL GP VDD VSS dac1_nand2
XHOLD P2D SELB HOLDB VDD VSS dac1_nand2
XGN HOLDB P1DB GN VDD VSS dac1_nand2
MP BOT GP VREFP VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6
MN BOT GN VREFN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
.ends dac1_switch

.subckt dac1 VX VCMI VREFP VREFN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 PH1 PH2 VDD VSS
XPHASES PH1 PH2 P1DB P2D VDD VSS dac1_phases
XSHOT PH2 GF VDD VSS dac1_one_shot
XARRAY VTOP BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 VSS dac1_array
XSW0 BOT0 SEL0 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW1 BOT1 SEL1 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW2 BOT2 SEL2 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW3 BOT3 SEL3 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW4 BOT4 SEL4 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW5 BOT5 SEL5 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW6 BOT6 SEL6 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW7 BOT7 SEL7 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW8 BOT8 SEL8 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW9 BOT9 SEL9 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW10 BOT10 SEL10 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW11 BOT11 SEL11 P1DB P2D VREFP VREFN VDD VSS dac1_switch
* Local gates of the top-plate switches
XTOP1 GF GFB VDD VSS dac1_inv
XTOP2 DB DG VDD VSS dac1_inv
XTOP3 PH2 DB VDD VSS dac1_inv
* Top-plate switches
* MBOOST is a T-switch: MBOOSTT from VTOP and MBOOSTX to VX in series, and
* MHOLD ties their middle node to VCMI while GF is low. MDUMPD, with source
* and drain on VX and the complement of MDUMP's gate, takes back the charge
* that MDUMP leaves in VX as it opens.
MRESET VCMI PH1 VTOP VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3
MBOOSTT MID GF VTOP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
MBOOSTX VX GF MID VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
MHOLD MID GFB VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
MDUMP VX DG VTOP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
MDUMPD VX DB VX VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1
.ends dac1
