* The cells of bench amp
* bgr, extracted by Magic
