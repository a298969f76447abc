VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
COMPONENTS 7 ;
    - u1 tiny_inv + PLACED ( 1000 1000 ) N ;
    - u2 tiny_inv + PLACED ( 2000 1000 ) N ;
    - r1 tiny_dff + PLACED ( 3000 1000 ) N ;
    - FILLER_0_1 tiny_fill + SOURCE DIST + PLACED ( 5000 1000 ) N ;
    - FILLER_0_2 tiny_fill + SOURCE DIST + PLACED ( 5460 1000 ) N ;
    - TAP_1 tiny_tap + SOURCE DIST + PLACED ( 6000 1000 ) N ;
END COMPONENTS
END DESIGN
