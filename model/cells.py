"""Instance lines and inner net names of the cells, for every deck of the model and loop benches."""

LEAVES = ["pfd", "cp_drv", "cp_core", "cp_ugb", "lpf", "vhold", "bias", "vco_vi", "vco_stage",
          "shaper", "outbuf", "divclk", "div2", "div2s", "retime", "vmon"]
PARENTS = ["cp", "vco", "divider", "pll"]

VMID_RATIO = 17 / 36        # vhold's tap: 17 of 36 equal units

# ntail loaded as by the ring's four stages in band 0: the always-on tails into diode loads, the
# legs' gates with their switches off
TAIL_LOAD = ["xtl tl ntail 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=112 ad=0.87 as=0.87 pd=6.58 ps=6.58",
             "xtd tl tl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=4 ad=8.7 as=8.7 pd=60.58 ps=60.58",
             "xtg 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=364 ad=0.87 as=0.87 pd=6.58 ps=6.58"]

# pump with its reference: vco_vi on the pump's output sinks the reference out of iref
PUMP = ["xbias en iugb vdd 0 bias",
        "xcp up dn out iref iugb vdd 0 cp",
        "xvi out en ntail iref vdd 0 vco_vi",
        *TAIL_LOAD]

# noise sources of the pump: its own devices, and the control path through the pump's reference
PUMP_DEVICES = ("xcp.", "xbias.")
REFERENCE_DEVICES = ("xvi.",)

# detector, pump and filter in lock; the bench's meter joins out to vctrl
LOCK = ["xpfd ref div pfd_en up dn vdd 0 pfd",
        *PUMP,
        "xlpf vctrl 0 lpf"]

FILTER = ["xlpf vctrl 0 lpf"]
FILTER_C1 = "xlpf.nz"

# the PFD's div input inverter, as the load of the /32 output
DIV_LOAD = ["xloadn divb div 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74",
            "xloadp divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1",
            "cwload divb 0 2f"]

# the oscillator's iref into a diode like the pump's reference unit, as in the start-up bench
IREF_LOAD = ["xpr iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58"]

# the window monitor on vhold's taps, each output loaded by a flip-flop's D input
WINDOW = ["xhold hold vctrl vmid tlo thi vdd 0 vhold",
          "xmon vctrl tlo thi lo hi vdd 0 vmon",
          "cwlo lo 0 3f", "cwhi hi 0 3f"]

# oscillator path: ring with its V-to-I, Vmid, shaper, output buffer with its 0.5 pF, divider, and
# the wire loads between them as in pll
RING = ["xhold hold vctrl vmid tlo thi vdd 0 vhold",
        "xvco vctrl en b0 b1 b2 iref outp outn vdd 0 vco",
        *IREF_LOAD]
SHAPER = ["cwvop outp 0 4f", "cwvon outn 0 4f", "cwir iref 0 10f",
          "xsh outp outn ck vdd 0 shaper",
          "cwck ck 0 8f",
          "xob ck clk_out vdd 0 outbuf",
          "cload clk_out 0 0.5p"]
OSCILLATOR = [*RING, *SHAPER,
              "xdiv ck div vdd 0 divider",
              "cwdiv div 0 10f",
              *DIV_LOAD]

# the ring as the kicks see it: the shaper with its loads; the divider behind divclk is its clock
# load alone (about 20 fF), because the ring does not see it
ISF = [*RING, *SHAPER,
       "xclk ck ckd vdd 0 divclk",
       "cwdivider ckd 0 20f"]

# ring nets in order around the ring; the first pair (the shaper's inputs) takes the kicks
RING_NETS = ["outp", "outn", "xvco.p2", "xvco.n2", "xvco.p3", "xvco.n3", "xvco.p4", "xvco.n4"]
STAGES = 4

# the stage pulled 1 mV apart from the DC point to start the ring
RING_KICK = ("xvco.p2", "xvco.n2")
KICK_VOLTS = 1e-3

# noise sources by the instance path of their devices
RING_DEVICES = ("xvco.x1.", "xvco.x2.", "xvco.x3.", "xvco.x4.")
CONTROL_DEVICES = ("xvco.xvi.",)

# the ring's tail bias: every tail leg of every stage mirrors it
TAIL_NET = "xvco.ntail"

# divider with its clock inverters; the retimer's clock-to-output path, in order
DIVIDER = ["xdiv in div vdd 0 divider", *DIV_LOAD]
DIVIDER_PATH = ["xdiv.xclk.mid", "xdiv.ck", "xdiv.xrt.ckb", "xdiv.xrt.ck", "xdiv.xrt.x3", "xdiv.xrt.o1",
                "xdiv.xrt.o2", "div"]
DIVIDER_HELD = ["xdiv.xrt.x1", "xdiv.xrt.x2", "xdiv.xrt.sampled"]
DIVIDER_DEVICES = ("xdiv.",)

# the logic's synchroniser on vlo and vhi: the D pin of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1)
SYNCHRONISER = [
    "cwvlo vlo 0 5f",
    "xsln slo vlo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    "xslp slo vlo vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    "cwslo slo 0 1f",
    "cwvhi vhi 0 5f",
    "xshn shi vhi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    "xshp shi vhi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    "cwshi shi 0 1f"]

# the whole pll and its inner nets, for the loop bench
PLL = "xpll ref_in clk_out div en pfd_en hold b0 b1 b2 vlo vhi vdd 0 pll"
PLL_RING_KICK = tuple(f"xpll.{net}" for net in RING_KICK)
PLL_VCTRL = "xpll.vctrl"
PLL_C1 = "xpll.xlpf.nz"
PLL_SETTLE = "xpll ref_in div en pfd_en hold vlo vhi vdd 0 pll_settle"
