# two overlapping rectangles hold the pad together, neither alone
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
        RECT 0.335 0.735 0.520 0.945 ;
        RECT 0.440 0.735 0.625 0.945 ;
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
END CASE_X1

END LIBRARY
