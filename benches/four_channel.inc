.include dut.inc

* IDLE PHOTODIODES
CPD1 pd1 0 2p
IDARK1 pd1 0 2.5p
CPD2 pd2 0 2p
IDARK2 pd2 0 2.5p
CPD3 pd3 0 2p
IDARK3 pd3 0 2.5p

* CHANNEL SELECT
* Channel 0 unless a bench sets ch, through the resistance of a logic output. A bench that
* switches channels also sets next_ch and ch_edge, the time at which ch starts a 1 ns edge
* towards next_ch. The default edge at 1 s lies past every run, so ch stays put.
.param ch=0 next_ch=ch ch_edge=1
.func ch_bit(channel, bit) {vdd*(floor(channel/2**bit) - 2*floor(channel/2**(bit + 1)))}
VCH1 ch1_source 0 pwl(0 {ch_bit(ch, 1)} {ch_edge} {ch_bit(ch, 1)} {ch_edge + 1n} {ch_bit(next_ch, 1)})
RCH1 ch1_source ch1 1k
VCH0 ch0_source 0 pwl(0 {ch_bit(ch, 0)} {ch_edge} {ch_bit(ch, 0)} {ch_edge + 1n} {ch_bit(next_ch, 0)})
RCH0 ch0_source ch0 1k

XDUT avdd dvdd 0 clk vref ibias pd pd1 pd2 pd3 ch1 ch0 bs trim3 trim2 trim1 trim0 cahlux4
