# a library without a MACRO
VERSION 5.7 ;

END LIBRARY
