* The cells of bench model
.include "column_extracted.spice"
