VERSION 5.8 ;
MACRO small_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.5 BY 3 ;
END small_inv
MACRO small_nosize
  CLASS CORE ;
END small_nosize
END LIBRARY
