[etchloop_hv__inv_1]
n = {w = 0.75, l = 0.5}
p = {w = 1.05, l = 0.5}

[etchloop_hv__tie_1]
n = {w = 0.65, l = 0.5}
p = {w = 0.65, l = 0.5}
drive = {w = 0.65, l = 0.5, fingers = 2}

[etchloop_hv__dand2_1]
tree_a = {w = 0.85, l = 0.5}
tree_b = {w = 0.85, l = 0.5}
load = {w = 0.42, l = 0.5}
inverter_n = {w = 0.75, l = 0.5}
inverter_p = {w = 1.05, l = 0.5}

[etchloop_hv__dxor2_1]
tree_a = {w = 0.85, l = 0.5}
tree_b = {w = 0.85, l = 0.5}
load = {w = 0.42, l = 0.5}
inverter_n = {w = 0.75, l = 0.5}
inverter_p = {w = 1.05, l = 0.5}
