# A test input for the Via1 grid count: two signal nets and a supply net. Net a has a Via1_YY on the grid
# (4800, 4200) and a Via1_XY off it in x (5040, 4200); net b has a Via1 of a VIAS entry off it in y
# (9600, 4410) and a '*' point that repeats the last figure; VDD's Via1 off the grid is a supply's, not counted.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN via1_grid ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 10920 ) ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 25 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 41 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 25 STEP 420 LAYER Metal2 ;
VIAS 2 ;
    - via1_2_840_440_1_2_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 2  ;
    - via2_3_840_440_1_2_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 2  ;
END VIAS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal2 300 + SHAPE STRIPE ( 0 840 ) ( 20160 840 ) ;
END SPECIALNETS
NETS 3 ;
    - a ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 4800 4200 ) ( * 5040 )
      NEW Metal3 ( 4800 5040 ) ( 5040 * )
      NEW Metal1 ( 4800 4200 ) Via1_YY
      NEW Metal2 ( 4800 5040 ) Via2_YX
      NEW Metal1 ( 5040 4200 ) Via1_XY
      NEW Metal2 ( 4800 4200 ) RECT ( -100 -570 100 0 )  ;
    - b ( u2 Y ) ( u3 A ) + USE SIGNAL
      + ROUTED Metal1 ( 9600 4410 ) via1_2_840_440_1_2_410_410
      NEW Metal2 ( 9600 4410 ) ( * 5040 ) via2_3_840_440_1_2_410_410
      NEW Metal3 ( 9600 5040 ) ( 10080 * ) Via3_XY ;
    - VDD ( u1 VDD ) + USE POWER
      + ROUTED Metal1 ( 1010 1010 ) Via1_YY ;
END NETS
END DESIGN
