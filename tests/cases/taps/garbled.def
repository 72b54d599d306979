VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN garbled ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - tap etchloop_hv__tap_1 + FIXED ( 0 0 ) N ;
    - inverter etchloop_hv__inv_1 + PLACED ( 1440 ) N ;
END COMPONENTS
END DESIGN
