* etchloop_hv__tap_1, written by etchloop.schematic from the topology and cells/sizes.toml
.subckt etchloop_hv__tap_1 VGND VNB VPB VPWR
.ends
