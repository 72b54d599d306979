VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN worst_pick ;
UNITS DISTANCE MICRONS 1000 ;
# two inverters abutting a tap cell, the second farther from it in both wells
COMPONENTS 3 ;
    - tap etchloop_hv__tap_1 + FIXED ( 0 0 ) N ;
    - near etchloop_hv__inv_1 + PLACED ( 1440 0 ) N ;
    - far etchloop_hv__inv_1 + PLACED ( 2880 0 ) N ;
END COMPONENTS
END DESIGN
