[etchloop_hv__inv_1]
n = {w = 0.75, l = 0.5
p = {w = 1.05, l = 0.5}
