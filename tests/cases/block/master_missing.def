# Block DEF case whose second component has its placement where its master should be
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wrapper ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46000 8160 ) ;
COMPONENTS 10 ;
    - cell_0 uplatile__tap_1 + PLACED ( 0 0 ) N ;
    - cell_1 + PLACED ( 1840 0 ) N ;
    - cell_2 uplatile__fill_2 + PLACED ( 3680 0 ) N ;
    - cell_3 uplatile__decap_4 + PLACED ( 5520 0 ) N ;
    - cell_4 uplatile__decap_8 + PLACED ( 7360 0 ) N ;
    - cell_5 uplatile__antdiode_2 + PLACED ( 9200 0 ) N ;
    - cell_6 uplatile__conb_1 + PLACED ( 11040 0 ) N ;
    - cell_7 uplatile__inv_2 + PLACED ( 12880 0 ) N ;
    - cell_8 uplatile__buf_4 + SOURCE TIMING
      + PLACED ( 14720 0 ) N ;
    - spare\[0\].gate uplatile__nand2b_1 + PLACED ( 16560 0 ) N ;
END COMPONENTS
END DESIGN
