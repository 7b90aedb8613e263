/* Library with one closing brace too many */
library ("extra") {
    time_unit : "1ns";
    cell ("broken") {
        area : 1.0;
    }
    }
}
