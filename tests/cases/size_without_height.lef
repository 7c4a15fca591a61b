VERSION 5.8 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.44 BY ;
END cell_a
END LIBRARY
