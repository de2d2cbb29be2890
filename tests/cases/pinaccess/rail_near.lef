# A test input for the pin-access check: pin A runs down to the track y = 1.26, where the Metal2 over a Via1
# would lie 0.17 um above the VDDL rail (VDDL's Metal2; Mn.b is 0.21): A keeps (0.48, 1.68) only and fails.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pin_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pin_x 0 0 ;
  SIZE 1.92 BY 5.46 ;
  SYMMETRY X Y ;
  SITE anysupply_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 0.585 1.825 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.665 ;
    END
  END Y
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 1.92 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.4 0.4 1.6 1.37 ;
    LAYER Via1 ;
      RECT 1.405 0.745 1.595 0.935 ;
  END
END pin_x

END LIBRARY
