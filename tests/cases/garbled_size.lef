VERSION 5.8 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.44x BY 2.94 ;
END cell_a
END LIBRARY
