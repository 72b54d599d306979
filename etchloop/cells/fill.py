NAMES = ["etchloop_hv__fill_1", "etchloop_hv__fill_2", "etchloop_hv__fill_4", "etchloop_hv__fill_8"]
INPUTS = []
OUTPUTS = []
FUNCTIONS = {}


def sites(name, sizes):
    return int(name.rsplit("_", 1)[1])


def topology(name):
    return []


def draw(canvas, sizes):
    return []
