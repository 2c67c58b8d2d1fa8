library ("two_cells") {
    time_unit : "1ns";
    cell ("first_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }

    cell ("last_1") {
        area : 2.0;
        pin ("A") {
            direction : "input";
        }
    }
}
