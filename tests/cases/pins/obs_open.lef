# an obstruction block that the macro closes before its own END
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CASE_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ir12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 0.700 0.660 0.980 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.300 1.600 0.660 1.810 ;
      LAYER Metal2 ;
        RECT 0.380 1.500 0.580 3.000 ;
END CASE_X1

END LIBRARY
