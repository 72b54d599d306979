from etchloop.cells import Device, dcvsl

NAMES = ["etchloop_hv__dand2_1"]
INPUTS = dcvsl.INPUTS
OUTPUTS = dcvsl.OUTPUTS
PAIRS = dcvsl.PAIRS
FUNCTIONS = {"X": "A&B", "X_N": "!(A&B)"}
SITES = 15


def topology(name):
    # node_x falls through the series pair when A and B are high, node_x_n
    # through either of the parallel pair when A_N or B_N is high
    return [
        Device("x_a", "n", drain="node_x", gate="A", source="stack", bulk="VNB", size="tree"),
        Device("x_b", "n", drain="stack", gate="B", source="VGND", bulk="VNB", size="tree"),
        Device("x_n_a", "n", drain="node_x_n", gate="A_N", source="VGND", bulk="VNB", size="tree"),
        Device("x_n_b", "n", drain="node_x_n", gate="B_N", source="VGND", bulk="VNB", size="tree"),
    ] + dcvsl.stage()
