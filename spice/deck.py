"""Deck lines shared by the lane and block benches"""

# KLU takes about 14 % off the transient of a lane-size deck against the
# default sparse solver, with edge times equal within 0.05 ps. Small decks
# gain nothing, and .noise must keep the default solver. KLU can fail an
# operating point that the default solver finds (a deck whose static pins
# are tied through 0 V sources), and
# ngspice then falls back to a transient ramp that runs for hours, so each
# deck that uses it must be seen to converge at every corner.
SOLVER = ".option klu"


# sources

def reference_sources(names):
    """Bench reference currents, each with 1 Mohm and 0.5 pF across its source."""
    lines = []
    for name in names:
        lines += [f"i_{name} vdd {name} 20u",
                  f"r_{name} vdd {name} 1meg",
                  f"c_{name} vdd {name} 0.5p"]
    return "\n".join(lines)


def level_sources(levels, vdd):
    """Static control levels from the logic, one source a pin."""
    return "\n".join(f"v_{pin} {pin} 0 {vdd if value else 0}" for pin, value in levels.items())


# stand-ins for blocks that a deck leaves out

def bias_load(pin):
    """Diode NMOS in place of a bias receiver that a deck leaves out."""
    return (f"x_load_{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about the input diode of a bias receiver")


# The count_divider's select gates on clk_a and clk_b at its own sizes, with
# the selects that the lane ties (sel0 = sel1 = 0), stand in for the block
# where a deck leaves it out. Single gates with source and drain at the rails
# moved the sampling clock 1.4 ps against the data at tt.
NFET = "sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98"
PFET = "sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
COUNT_DIVIDER_GATES = (
    f"x_count_a_na count_gated_a clk_a count_a_x1 0 {NFET}",
    f"x_count_a_nb count_a_x1 0 count_a_x2 0 {NFET}",
    f"x_count_a_nc count_a_x2 vdd 0 0 {NFET}",
    f"x_count_a_pa count_gated_a clk_a vdd vdd {PFET}",
    f"x_count_a_pb count_gated_a 0 vdd vdd {PFET}",
    f"x_count_a_pc count_gated_a vdd vdd vdd {PFET}",
    f"x_count_b_na count_gated_b clk_b count_b_x1 0 {NFET}",
    f"x_count_b_nb count_b_x1 vdd count_b_x2 0 {NFET}",
    f"x_count_b_nc count_b_x2 0 0 0 {NFET}",
    f"x_count_b_pa count_gated_b clk_b vdd vdd {PFET}",
    f"x_count_b_pb count_gated_b vdd vdd vdd {PFET}",
    f"x_count_b_pc count_gated_b 0 vdd vdd {PFET}",
)
