"""Instance lines and inner net names of the cells, for every deck of the model and loop benches.

Everything here follows the cells' port lists and inner nets; the decks use only the bench nets
named in the lines below (vdd, 0, en, up, dn, out, vctrl, vmid, b0-b2, outp, outn, ck, div, ...).
"""

LEAVES = ["pfd", "cp_drv", "cp_core", "cp_ugb", "lpf", "vhold", "bias", "vco_vi", "vco_stage",
          "shaper", "outbuf", "divclk", "div2", "retime"]
PARENTS = ["cp", "vco", "divider", "pll"]

VMID_RATIO = 17 / 36        # vhold's tap: 17 of 36 equal units
THRESHOLDS = (0.306, 0.639) # vmon's trip points, taps of the same string, as fractions of VDD

# pump with its reference; out is both the pump's output and the control voltage it follows
PUMP = ["xbias en iref iugb vdd 0 bias",
        "xcp up dn out iref iugb vdd 0 cp"]

# detector, pump and filter in lock; the bench's meter joins out to vctrl
PUMP_DEVICES = ("xcp.", "xbias.")

LOCK = ["xpfd ref div pfd_en up dn vdd 0 pfd",
        *PUMP,
        "xlpf vctrl 0 lpf"]

FILTER = ["xlpf vctrl 0 lpf"]
FILTER_C1 = "xlpf.nz"

# the PFD's div input inverter, as the load of the /32 output
DIV_LOAD = ["xloadn divb div 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
            "xloadp divb div vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66",
            "cwload divb 0 2f"]

# oscillator path: ring with its V-to-I and Vmid, shaper, output buffer with its 0.5 pF, divider
OSCILLATOR = ["xhold hold vctrl vmid vdd 0 vhold",
              "xvco vctrl vmid en b0 b1 b2 outp outn vdd 0 vco",
              "xsh outp outn ck vdd 0 shaper",
              "xob ck clk_out vdd 0 outbuf",
              "cload clk_out 0 0.5p",
              "xdiv ck div vdd 0 divider",
              *DIV_LOAD]

# the ring alone with its bias, for .noise at the cycle's bias points
RING = OSCILLATOR[:2]

# the ring as the kicks see it: the shaper with its loads; the divider behind divclk is its clock
# load alone (about 20 fF), because the ring does not see it
ISF = [*OSCILLATOR[:5],
       "xclk ck ckd vdd 0 divclk",
       "cwdivider ckd 0 20f"]

# ring nets in order around the ring; the first pair (the shaper's inputs) takes the kicks
RING_NETS = ["outp", "outn", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3", "xvco.p4", "xvco.n4"]
STAGES = 4

# initial condition that starts the ring (one stage pulled apart), as fractions of VDD
RING_START = {"xvco.p2": 1.0, "xvco.n2": 0.28}

# noise sources by the instance path of their devices
RING_DEVICES = ("xvco.x1.", "xvco.x2.", "xvco.x3.", "xvco.x4.")
CONTROL_DEVICES = ("xvco.xvi.", "xhold.")

# the ring's tail bias nets, each with the devices it gates in every stage (gm read at the operating point)
TAIL_NETS = {
    "xvco.ntail": [f"@m.xvco.x{k}.xmt.msky130_fd_pr__nfet_01v8[gm]" for k in range(1, 5)],
    "xvco.nleg": [f"@m.xvco.x{k}.{device}.msky130_fd_pr__nfet_01v8[gm]"
                  for k in range(1, 5) for device in ("xmb", "xl0", "xl1", "xl2")],
}

# divider with its clock inverters; the retimer's clock-to-output path, in order
DIVIDER = ["xdiv in div vdd 0 divider", *DIV_LOAD]
DIVIDER_PATH = ["xdiv.xclk.mid", "xdiv.ck", "xdiv.xrt.ckb", "xdiv.xrt.ck", "xdiv.xrt.x3", "div"]
DIVIDER_HELD = ["xdiv.xrt.x1", "xdiv.xrt.x2", "xdiv.d5"]
DIVIDER_DEVICES = ("xdiv.",)

# the whole pll and its inner nets, for the loop bench
PLL = "xpll ref_in clk_out div en pfd_en hold b0 b1 b2 vdd 0 pll"
PLL_RING_START = {f"xpll.{net}": level for net, level in RING_START.items()}
PLL_VCTRL = "xpll.vctrl"
PLL_C1 = "xpll.xlpf.nz"
PLL_DIVIDER_CLOCK = "xpll.ck"
PLL_SETTLE = "xpll ref_in div en pfd_en hold vdd 0 pll_settle"
