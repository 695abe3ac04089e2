* divider: divide-by-32 ripple of two div2 and three div2s behind divclk, retimed on the /2 output
* and then on divclk's output
.subckt divider in div vdd vss
Xclk in ck vdd vss divclk
Xd1 ck d1 d1b vdd vss div2
Xd2 d1 d2 d2b vdd vss div2
Xd3 d2 d3 d3b vdd vss div2s
Xd4 d3 d4 d4b vdd vss div2s
Xd5 d4 d5 d5b vdd vss div2s
Xrt d5 d1 ck div vdd vss retime
.ends divider
