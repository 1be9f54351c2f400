# Placement site of the tessera-cml double-height cells in sg13g2_stdcell rows

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE  tessera_site
    CLASS       CORE ;
    SYMMETRY    X Y ;
    SIZE        0.48 BY 7.56 ;
END  tessera_site

END LIBRARY
