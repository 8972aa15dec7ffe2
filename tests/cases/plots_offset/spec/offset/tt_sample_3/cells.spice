* The cells of bench offset
* wta_array, extracted by Magic
