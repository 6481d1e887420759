.include cahlux.spice
.include inmux.spice

.subckt cahlux4 avdd dvdd vss clk vref ibias pd0 pd1 pd2 pd3 ch1 ch0 bs trim3 trim2 trim1 trim0

* INPUT MULTIPLEXER
XMUX dvdd vss clk ch1 ch0 pd0 pd1 pd2 pd3 sum inmux

* MODULATOR
XMOD avdd dvdd vss clk vref ibias sum bs trim3 trim2 trim1 trim0 cahlux
.ends cahlux4
