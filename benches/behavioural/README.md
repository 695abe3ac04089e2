# Behavioural stand-ins

Stand-ins for the first closed loop at the typical corner: each file defines a block with the ports
of its transistor version in spice/, so that `python3 benches/loop.py --behavioural LIST` can swap
them in one at a time. They are never part of a signed-off bench and never stand in spice/.

| file | stands for | form |
|---|---|---|
| pfd.spice | pfd | XSPICE flip-flops, AND with a 200 ps reset delay, bridges |
| cp.spice | cp (drivers, core, buffer) | current of ±Icp into vctrl while up or dn is high |
| bias.spice | bias | resistors that close its ports |
| vco.spice | vco (stages and vco_vi) | XSPICE controlled oscillator, f = f0 + step·band + Kv·(vctrl − 0.5 V) |
| shaper.spice, outbuf.spice | shaper, outbuf | comparators with 30 ps edges |
| divider.spice | divider (divclk, div2, retime) | XSPICE divide-by-32 |
