VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN n_well_12000 ;
UNITS DISTANCE MICRONS 1000 ;
# a tie cell between two tap cells raised by 0.3 um, so that their N taps span
# the height of its PMOS diffusion and stand 12 um to either side of its
# middle; a tap cell below, mirrored about VGND, serves the P well alone
COMPONENTS 10 ;
    - tap_left etchloop_hv__tap_1 + FIXED ( 0 300 ) N ;
    - filler_1 etchloop_hv__fill_8 + PLACED ( 1440 0 ) N ;
    - filler_2 etchloop_hv__fill_8 + PLACED ( 5280 0 ) N ;
    - filler_3 etchloop_hv__fill_4 + PLACED ( 9120 0 ) N ;
    - tie etchloop_hv__tie_1 + PLACED ( 11270 0 ) N ;
    - filler_4 etchloop_hv__fill_4 + PLACED ( 14860 0 ) N ;
    - filler_5 etchloop_hv__fill_8 + PLACED ( 16780 0 ) N ;
    - filler_6 etchloop_hv__fill_8 + PLACED ( 20620 0 ) N ;
    - tap_right etchloop_hv__tap_1 + FIXED ( 24460 300 ) N ;
    - tap_below etchloop_hv__tap_1 + FIXED ( 12230 -4070 ) FS ;
END COMPONENTS
END DESIGN
