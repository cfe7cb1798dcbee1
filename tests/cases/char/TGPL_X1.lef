# TGPL_X1 on the ir12t row with a width of 16 sites, standing in for the
# cell's MACRO until lef/irpulse.lef holds it; the characteriser reads SIZE only
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TGPL_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ir12t ;
END TGPL_X1

END LIBRARY
