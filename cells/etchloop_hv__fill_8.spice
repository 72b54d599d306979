* etchloop_hv__fill_8, written by etchloop.schematic from the topology and cells/sizes.toml
.subckt etchloop_hv__fill_8 VGND VNB VPB VPWR
.ends
