VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN separate_nwell ;
UNITS DISTANCE MICRONS 1000 ;
# an inverter alone in its row, over a tap cell in the row mirrored about
# VGND, whose N tap lies in an nwell apart from the inverter's
COMPONENTS 2 ;
    - inverter etchloop_hv__inv_1 + PLACED ( 0 0 ) N ;
    - tap_below etchloop_hv__tap_1 + FIXED ( 0 -4070 ) FS ;
END COMPONENTS
END DESIGN
