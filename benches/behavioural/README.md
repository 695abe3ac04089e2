# Behavioural stand-ins

Each file in this folder defines a block with the ports of its transistor version in spice/. A
standalone loop run at the typical corner swaps in the stand-ins that it is given
(`python3 benches/loop.py --standalone FOLDER --behavioural LIST`, or `make behavioural`), one
block or several at a time. osc_fit.spice and pll_settle.spice form the deck of the loop bench's
settling and acquisition runs, and an acquisition run fails if the stand-in's control input leaves
the range over which the lock band's curve was measured. No stand-in is part of a signed-off block
or kept in spice/.

| file | stands for | form |
|---|---|---|
| pfd.spice | pfd | XSPICE flip-flops, AND with a 200 ps reset delay, bridges |
| cp.spice | cp (drivers, core, buffer) | current of 10 times the reference current sunk out of iref, out of vctrl while up and into it while dn |
| bias.spice | bias | resistors that close its ports |
| lpf.spice | lpf | ideal R, C1 and C2 at the filter's values at tt |
| vhold.spice | vhold | resistor taps at 23/36, 17/36 and 11/36 of vdd, vmid onto vctrl through 2 kΩ while hold |
| vco.spice | vco (stages and vco_vi) | XSPICE controlled oscillator, f = a·((24 + 9·band)·(vctrl − V0))^γ fitted to the transistor ring at tt, and a linear sink of the pump's reference on iref |
| shaper.spice, outbuf.spice | shaper, outbuf | tanh comparators |
| divider.spice | divider (divclk, div2, div2s, retime) | XSPICE divide-by-32 |
| osc_fit.spice | ring, shaper, outbuf and divider | the lock band's f(vctrl) through the control path's pole, divided by 32, with the transistor divider's edge times at the detector; the curve is an XSPICE pwl table that the deck samples densely from the model's curve, its end segments on the end slopes |
| pll_settle.spice | pll | the pll with osc_fit in place of its oscillator path, for the settling run |
