/* Library whose pin group is not closed */
library ("unbalanced") {
    time_unit : "1ns";
    cell ("broken") {
        area : 1.0;
        pin ("A") {
            direction : "input";
    }
}
