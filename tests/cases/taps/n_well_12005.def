VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN n_well_12005 ;
UNITS DISTANCE MICRONS 1000 ;
# the case of n_well_12000.def with the right tap cell 10 nm farther, so that
# the middle between the N taps, and the farthest point, moves by 5 nm
COMPONENTS 10 ;
    - tap_left etchloop_hv__tap_1 + FIXED ( 0 300 ) N ;
    - filler_1 etchloop_hv__fill_8 + PLACED ( 1440 0 ) N ;
    - filler_2 etchloop_hv__fill_8 + PLACED ( 5280 0 ) N ;
    - filler_3 etchloop_hv__fill_4 + PLACED ( 9120 0 ) N ;
    - tie etchloop_hv__tie_1 + PLACED ( 11270 0 ) N ;
    - filler_4 etchloop_hv__fill_4 + PLACED ( 14860 0 ) N ;
    - filler_5 etchloop_hv__fill_8 + PLACED ( 16780 0 ) N ;
    - filler_6 etchloop_hv__fill_8 + PLACED ( 20620 0 ) N ;
    - tap_right etchloop_hv__tap_1 + FIXED ( 24470 300 ) N ;
    - tap_below etchloop_hv__tap_1 + FIXED ( 12230 -4070 ) FS ;
END COMPONENTS
END DESIGN
