VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN p_well_12005 ;
UNITS DISTANCE MICRONS 1000 ;
# the case of p_well_12000.def with the right tap cell 10 nm farther, so that
# the middle between the P taps, and the farthest point, moves by 5 nm
COMPONENTS 11 ;
    - tap_left etchloop_hv__tap_1 + FIXED ( 0 690 ) FS ;
    - filler_1 etchloop_hv__fill_8 + PLACED ( 1440 0 ) N ;
    - filler_2 etchloop_hv__fill_8 + PLACED ( 5280 0 ) N ;
    - filler_3 etchloop_hv__fill_4 + PLACED ( 9120 0 ) N ;
    - filler_4 etchloop_hv__fill_1 + PLACED ( 11040 0 ) N ;
    - inverter etchloop_hv__inv_1 + PLACED ( 11750 0 ) N ;
    - filler_5 etchloop_hv__fill_1 + PLACED ( 13420 0 ) N ;
    - filler_6 etchloop_hv__fill_4 + PLACED ( 13900 0 ) N ;
    - filler_7 etchloop_hv__fill_8 + PLACED ( 15820 0 ) N ;
    - filler_8 etchloop_hv__fill_8 + PLACED ( 19660 0 ) N ;
    - tap_right etchloop_hv__tap_1 + FIXED ( 23510 690 ) FS ;
END COMPONENTS
END DESIGN
