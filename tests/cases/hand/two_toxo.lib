* model excerpt with two oxide thicknesses for one device
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'
+ toxo          =  '2.3e-09*sg13g2_lv_nmos_toxo'
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo'
