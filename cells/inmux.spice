.subckt inmux dvdd vss clk ch1 ch0 pd0 pd1 pd2 pd3 sum

* SELECT CLOCK DELAY
* The retiming latches open on the rising clock edge late, so that the switches move well
* inside phase 1 (16 to 28 ns after the edge, fast to slow, extracted), after plate B has left
* the summing node. Two self-loaded long-channel inverters make the delay, since their
* current falls as 1/L while the next gate grows as L.
* At the slow corner the higher mobility in the cold offsets the low supply, which keeps the
* spread over the corners to a factor of two.
XMdelay1n delay1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 6 uA into the next stage's 40 fF of gate, the falling half of the delay
XMdelay1p delay1 clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 um long, the rising half of the delay
XMdelay2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMdelay1n
XMdelay2p delay2 delay1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMdelay1p

* RETIMING CLOCK BUFFERS
XMretimenn retime_n delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, squares the slow edge
XMretimenp retime_n delay2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMretimen retime retime_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two pass gates of load
XMretimep retime retime_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* RETIMING LATCHES
* Each latch is transparent while retime is high, from 10 to 40 ns after the rising clock
* edge until as long after the falling one, while ch is steady. A weak keeper holds the node
* at every other time, so it never floats through a slow or skewed clock edge.
XMpass1n hold1 retime ch1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, outdrives the keeper over 20 times at slow, where the PMOS half is weak
XMpass1p hold1 retime_n ch1 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the NMOS
XMinvert1n sel1_n hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeper and two decoder gates of load
XMinvert1p sel1_n hold1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMkeep1n hold1 sel1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, 4 um gate
XMkeep1p hold1 sel1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, 4 um gate
XMbuffer1n sel1 sel1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two decoder gates of load
XMbuffer1p sel1 sel1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMpass0n hold0 retime ch0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 1
XMpass0p hold0 retime_n ch0 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 1
XMinvert0n sel0_n hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
XMinvert0p sel0_n hold0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 1
XMkeep0n hold0 sel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
XMkeep0p hold0 sel0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
XMbuffer0n sel0 sel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
XMbuffer0p sel0 sel0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 1

* CHANNEL 0
* Each channel decodes its code to an active-low enable, which a pair of inverters
* repeats as late_n. The series gate is the NOR of the two and the clamp gate their AND, so
* a series switch closes only after its clamp has opened, and opens before it closes.
XMdecodena0 enable0_n sel1_n decode_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static between changes
XMdecodenb0 decode_stack0 sel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMdecodepa0 enable0_n sel1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 to share one island with the gate drivers
XMdecodepb0 enable0_n sel0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMdecodepa0

* BREAK-BEFORE-MAKE DELAY
* Only the rising edges are slow. enable rises late for a channel being selected, and late_n
* rises late for one being released.
XMwaitan0 enable0 enable0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the falling edge passes at once
XMwaitap0 enable0 enable0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise into the next 1.3 um2 gate, closes the series switch about 1 ns (tt) after the clamp opens
XMwaitbn0 late0_n enable0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMwaitbp0 late0_n enable0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, closes the clamp about 1 ns (tt) after the series switch opens

* SERIES GATE
XMseriesna0 series0 enable0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens the 6 um switch (12 fF) in about 0.1 ns
XMseriesnb0 series0 late0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMseriesna0
XMseriespa0 series_stack0 enable0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, about 0.3 ns into 12 fF
XMseriespb0 series0 late0_n series_stack0 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMseriespa0

* CLAMP GATE
XMclampna0 clamp0_n enable0_n clamp_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one inverter of load
XMclampnb0 clamp_stack0 late0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMclamppa0 clamp0_n enable0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMdecodepa0
XMclamppb0 clamp0_n late0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMdecodepa0
XMclampdn0 clamp0 clamp0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, closes the 6 um clamp (12 fF) in about 0.1 ns
XMclampdp0 clamp0 clamp0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* CHANNEL 1
XMdecodena1 enable1_n sel1_n decode_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMdecodenb1 decode_stack1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMdecodepa1 enable1_n sel1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMdecodepb1 enable1_n sel0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMwaitan1 enable1 enable1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitap1 enable1 enable1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitbn1 late1_n enable1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitbp1 late1_n enable1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriesna1 series1 enable1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriesnb1 series1 late1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriespa1 series_stack1 enable1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMseriespb1 series1 late1_n series_stack1 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclampna1 clamp1_n enable1_n clamp_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclampnb1 clamp_stack1 late1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclamppa1 clamp1_n enable1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclamppb1 clamp1_n late1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclampdn1 clamp1 clamp1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclampdp1 clamp1 clamp1_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0

* CHANNEL 2
XMdecodena2 enable2_n sel1 decode_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMdecodenb2 decode_stack2 sel0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMdecodepa2 enable2_n sel1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMdecodepb2 enable2_n sel0_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMwaitan2 enable2 enable2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitap2 enable2 enable2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitbn2 late2_n enable2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitbp2 late2_n enable2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriesna2 series2 enable2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriesnb2 series2 late2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriespa2 series_stack2 enable2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMseriespb2 series2 late2_n series_stack2 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclampna2 clamp2_n enable2_n clamp_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclampnb2 clamp_stack2 late2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclamppa2 clamp2_n enable2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclamppb2 clamp2_n late2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclampdn2 clamp2 clamp2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclampdp2 clamp2 clamp2_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0

* CHANNEL 3
XMdecodena3 enable3_n sel1 decode_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMdecodenb3 decode_stack3 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMdecodepa3 enable3_n sel1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMdecodepb3 enable3_n sel0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMwaitan3 enable3 enable3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitap3 enable3 enable3_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitbn3 late3_n enable3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMwaitbp3 late3_n enable3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriesna3 series3 enable3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriesnb3 series3 late3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMseriespa3 series_stack3 enable3_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMseriespb3 series3 late3_n series_stack3 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclampna3 clamp3_n enable3_n clamp_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclampnb3 clamp_stack3 late3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclamppa3 clamp3_n enable3_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclamppb3 clamp3_n late3_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0
XMclampdn3 clamp3 clamp3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as channel 0
XMclampdp3 clamp3 clamp3_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as channel 0

* SWITCH ROW
* Series switch and clamp of a channel share one island of 3 um fingers, the two series
* fingers on a summing-node column between them, the clamp fingers outside.
XMseries0 sum series0 pd0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.5 as=3 pd=7 ps=14 $ 140 ohm at slow (842 ohm um), 0.7 mV at 5 uA
XMclamp0 pd0 clamp0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=3 as=3 pd=14 ps=14 $ fingers of the series switch, 0.7 mV at 5 uA
XMseries1 sum series1 pd1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.5 as=3 pd=7 ps=14 $ as XMseries0
XMclamp1 pd1 clamp1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=3 as=3 pd=14 ps=14 $ as XMclamp0
XMseries2 sum series2 pd2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.5 as=3 pd=7 ps=14 $ as XMseries0
XMclamp2 pd2 clamp2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=3 as=3 pd=14 ps=14 $ as XMclamp0
XMseries3 sum series3 pd3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.5 as=3 pd=7 ps=14 $ as XMseries0
XMclamp3 pd3 clamp3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=3 as=3 pd=14 ps=14 $ as XMclamp0

.ends inmux
