VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unknown_cell ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - tap etchloop_hv__tap_1 + FIXED ( 0 0 ) N ;
    - nand etchloop_hv__nand9_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
