* The cells of bench trim
* azstage, extracted by Magic
