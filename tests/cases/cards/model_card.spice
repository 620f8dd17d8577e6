.model emevga_fit emevga
+ gain_pivot_db=14.3627385
+ slope_db_v=50.2480338
+ floor_db=-200
