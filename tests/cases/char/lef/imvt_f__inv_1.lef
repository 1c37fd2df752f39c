VERSION 5.7 ;
MACRO imvt_f__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SITE imvt7t ;
END imvt_f__inv_1
END LIBRARY
