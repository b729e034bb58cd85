* The cells of bench lin
* pixel
