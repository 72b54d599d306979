from etchloop.cells import Device, dcvsl

NAMES = ["etchloop_hv__dxor2_1"]
INPUTS = dcvsl.INPUTS
OUTPUTS = dcvsl.OUTPUTS
PAIRS = dcvsl.PAIRS
FUNCTIONS = {"X": "A^B", "X_N": "!(A^B)"}
SITES = 22


def topology(name):
    # A or A_N picks a leg, and B or B_N steers that leg to node_x (A != B)
    # or to node_x_n (A == B)
    return [
        Device("base_a", "n", drain="leg_a", gate="A", source="VGND", bulk="VNB", size="tree"),
        Device("base_a_n", "n", drain="leg_a_n", gate="A_N", source="VGND", bulk="VNB", size="tree"),
        Device("x_b_n", "n", drain="node_x", gate="B_N", source="leg_a", bulk="VNB", size="tree"),
        Device("x_b", "n", drain="node_x", gate="B", source="leg_a_n", bulk="VNB", size="tree"),
        Device("x_n_b", "n", drain="node_x_n", gate="B", source="leg_a", bulk="VNB", size="tree"),
        Device("x_n_b_n", "n", drain="node_x_n", gate="B_N", source="leg_a_n", bulk="VNB", size="tree"),
    ] + dcvsl.stage()
