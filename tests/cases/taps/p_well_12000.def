VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN p_well_12000 ;
UNITS DISTANCE MICRONS 1000 ;
# an inverter between two tap cells that stand flipped at y 0.69 um, so that
# their P taps lie 3.36 um above its NMOS diffusion and 11.52 um to either side
# of its middle; the fillers carry the nwell across to the tap cells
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
    - tap_right etchloop_hv__tap_1 + FIXED ( 23500 690 ) FS ;
END COMPONENTS
END DESIGN
