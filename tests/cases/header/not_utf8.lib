library ("not_utf8") {
    /* plain */
    /* café */
    time_unit : "1ns";
}
