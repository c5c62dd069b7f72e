* sar_core: the DAC, its trim array and the comparator as one drawn leaf cell
.include dac.spice
.include comparator.spice

.subckt sar_core inp lvl vref clk bit charge share clear en comp done trim5 trim4 trim3 trim2 trim1 trim0 nbias vdd vss
Xdac vref lvl clk bit charge share clear en done trim5 trim4 trim3 trim2 trim1 trim0 vdd vss dac
Xcomp inp lvl clk en comp done nbias vdd vss comparator
.ends sar_core
