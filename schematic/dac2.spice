* DAC2 with its switch array
* Written by hand from the design, never from the layout code. DAC2 reuses
* DAC1's switch cell, phase generator, one-shot and gates from the DAC1
* schematic. Port order of dac2 follows the port table of the DAC2
* datasheet, with SEL[k] as SELk.

.include dac1.spice
.include dac2_array.spice

.subckt dac2 VX VCMI VREFP VREFN SEL0 SEL1 SEL2 SEL3 PH1 PH2 VDD VSS
XPHASES PH1 PH2 P1DB P2D VDD VSS dac1_phases
XSHOT PH2 GF VDD VSS dac1_one_shot
XARRAY VTOP BOT0 BOT1 BOT2 BOT3 VSS dac2_array
XSW0 BOT0 SEL0 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW1 BOT1 SEL1 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW2 BOT2 SEL2 P1DB P2D VREFP VREFN VDD VSS dac1_switch
XSW3 BOT3 SEL3 P1DB P2D VREFP VREFN VDD VSS dac1_switch
* Local gates of the top-plate switches
XTOP1 GF GFB VDD VSS dac1_inv
XTOP2 DB DG VDD VSS dac1_inv
XTOP3 PH2 DB VDD VSS dac1_inv
* Top-plate switches: DAC1's T-switch MBOOSTT and MBOOSTX with the hold
* switch MHOLD on their middle node, the narrow switch MDUMP and its dummy
* MDUMPD at half DAC1's width, and the reset switch MRESET with twice its
* fingers
MRESET VCMI PH1 VTOP VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6
MBOOSTT MID GF VTOP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
MBOOSTX VX GF MID VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
MHOLD MID GFB VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
MDUMP VX DG VTOP VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1
MDUMPD VX DB VX VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1
.ends dac2
