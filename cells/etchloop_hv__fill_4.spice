* etchloop_hv__fill_4, written by etchloop.schematic from the topology and cells/sizes.toml
.subckt etchloop_hv__fill_4 VGND VNB VPB VPWR
.ends
