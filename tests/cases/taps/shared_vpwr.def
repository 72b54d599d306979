VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shared_vpwr ;
UNITS DISTANCE MICRONS 1000 ;
# an inverter 13 um along the row from its nearest tap cell, and a tap cell
# above it in the row mirrored about VPWR, which shares its nwell
COMPONENTS 7 ;
    - tap_left etchloop_hv__tap_1 + FIXED ( 0 0 ) N ;
    - filler_1 etchloop_hv__fill_8 + PLACED ( 1440 0 ) N ;
    - filler_2 etchloop_hv__fill_8 + PLACED ( 5280 0 ) N ;
    - filler_3 etchloop_hv__fill_8 + PLACED ( 9120 0 ) N ;
    - filler_4 etchloop_hv__fill_2 + PLACED ( 12960 0 ) N ;
    - inverter etchloop_hv__inv_1 + PLACED ( 14000 0 ) N ;
    - tap_above etchloop_hv__tap_1 + FIXED ( 14000 4070 ) FS ;
END COMPONENTS
END DESIGN
