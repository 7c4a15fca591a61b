* model excerpt without the lv PMOS
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'
