VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN orientation_fs ;
UNITS DISTANCE MICRONS 1000 ;
# a tie cell placed FS in the row above a tap cell, mirrored about VPWR
COMPONENTS 2 ;
    - tap etchloop_hv__tap_1 + FIXED ( 0 0 ) N ;
    - tie etchloop_hv__tie_1 + PLACED ( 1440 4070 ) FS ;
END COMPONENTS
END DESIGN
