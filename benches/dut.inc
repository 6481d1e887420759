* CLOCK, REFERENCE AND MASTER CURRENT
* The first rising clock edge crosses 50% at 10 ns.
VCLK clk_source 0 pulse(0 {vdd} 9.5n 1n 1n 99n 200n)
RCLK clk_source clk 50
VVREF vref_source 0 {vref}
RVREF vref_source vref 50
IIB avdd ibias {ibias}
RIB avdd ibias 10meg
CIB avdd ibias 1p

* PHOTODIODE JUNCTION AND DARK CURRENT
CPD pd 0 2p
IDARK pd 0 2.5p

* DECIMATOR INPUT
CBS bs 0 10f
XLOADN bs_load bs 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOADP bs_load bs dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TRIM CODE
* Code 0 (0000) gives the untrimmed packet.
.param code=0
VTRIM3 trim3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
RTRIM3 trim3_source trim3 1k
VTRIM2 trim2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
RTRIM2 trim2_source trim2 1k
VTRIM1 trim1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
RTRIM1 trim1_source trim1 1k
VTRIM0 trim0_source 0 {vdd*(floor(code/1) - 2*floor(code/2))}
RTRIM0 trim0_source trim0 1k
