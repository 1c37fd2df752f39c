VERSION 5.7 ;
MACRO imvt__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SITE imvt7t ;
END imvt__tap_1
END LIBRARY
