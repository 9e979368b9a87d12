VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE FolioHvSite
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 7.560 ;
END FolioHvSite

END LIBRARY
