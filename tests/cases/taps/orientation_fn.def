VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN orientation_fn ;
UNITS DISTANCE MICRONS 1000 ;
# a tie cell placed FN beside a tap cell in its own row
COMPONENTS 2 ;
    - tap etchloop_hv__tap_1 + FIXED ( 0 0 ) N ;
    - tie etchloop_hv__tie_1 + PLACED ( 1440 0 ) FN ;
END COMPONENTS
END DESIGN
