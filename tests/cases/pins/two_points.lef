# a pin that holds the pad at Metal2 track 1 but not at Metal2 track 2, which it also covers
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CASE_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ir12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 1.000 0.945 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.440 5.280 ;
    END
  END VDD
END CASE_X1

END LIBRARY
