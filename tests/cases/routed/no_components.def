VERSION 5.8 ;
DESIGN core ;
UNITS DISTANCE MICRONS 1000 ;
    - FILLER_0_1 cell_fill + SOURCE DIST + PLACED ( 0 0 ) N ;
    - TAP_0 cell_tap + SOURCE DIST + FIXED ( 960 0 ) N ;
    - u1 cell_inv + PLACED ( 1920 0 ) N ;
    - u2 cell_inv
      + PLACED ( 2880 0 ) FS ;
    - u3 cell_nand + PLACED ( 3840 0 ) N ;
END DESIGN
