from etchloop.cells import Device

INPUTS = ["A", "A_N", "B", "B_N"]
OUTPUTS = ["X", "X_N"]
PAIRS = [("A", "A_N"), ("B", "B_N")]


def stage():
    """The cross-coupled loads and the two output inverters that every DCVSL cell shares."""
    return [
        Device("load_x", "p", drain="node_x", gate="node_x_n", source="VPWR", bulk="VPB", size="load"),
        Device("load_x_n", "p", drain="node_x_n", gate="node_x", source="VPWR", bulk="VPB", size="load"),
        Device("x_down", "n", drain="X", gate="node_x", source="VGND", bulk="VNB", size="inverter_n"),
        Device("x_up", "p", drain="X", gate="node_x", source="VPWR", bulk="VPB", size="inverter_p"),
        Device("x_n_down", "n", drain="X_N", gate="node_x_n", source="VGND", bulk="VNB", size="inverter_n"),
        Device("x_n_up", "p", drain="X_N", gate="node_x_n", source="VPWR", bulk="VPB", size="inverter_p"),
    ]
