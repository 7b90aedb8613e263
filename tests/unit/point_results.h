// Point results for table tests
#pragma once

#include "char/deck.h"

namespace fsig_test {

inline fsig::PointResult timing_point(double cell_rise, double cell_fall, double rise_transition,
                                      double fall_transition) {
    fsig::PointResult point;
    point.cell_rise = cell_rise;
    point.cell_fall = cell_fall;
    point.rise_transition = rise_transition;
    point.fall_transition = fall_transition;
    return point;
}

}  // namespace fsig_test
