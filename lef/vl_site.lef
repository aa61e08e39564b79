# HvCoreSite: written by vigillatch.layout.lef from vigillatch/row.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE HvCoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END HvCoreSite

END LIBRARY
