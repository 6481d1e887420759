.include dut.inc

XDUT avdd dvdd 0 clk vref ibias pd bs trim3 trim2 trim1 trim0 cahlux
