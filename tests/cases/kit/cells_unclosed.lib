library ("unclosed_cell") {
    cell ("open_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
