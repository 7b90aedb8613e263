// Sigma estimator and LVF tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <limits>
#include <optional>
#include <string>
#include <vector>
#include <unistd.h>

#include "char/montecarlo.h"
#include "char/deck.h"
#include "char/sigma.h"
#include "common/text_file.h"
#include "liberty/header.h"
#include "liberty/model_reader.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "(no error)";
}

struct TempDir {
    fs::path path;
    TempDir() {
        static int count = 0;
        path = fs::temp_directory_path() / ("fsig_sigma_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
        fs::create_directories(path);
    }
    ~TempDir() {
        std::error_code error;
        fs::remove_all(path, error);
    }
    std::string file(const std::string& name) const { return (path / name).string(); }
};

// A two-level sample: 30 values of 0 and 10 of 1, whose moments have a closed form
std::vector<double> two_level_sample() {
    std::vector<double> values(30, 0.0);
    values.insert(values.end(), 10, 1.0);
    return values;
}

// A sample of skewness near 2: the quantiles of a unit exponential at (k + 0.5) / n
std::vector<double> exponential_sample(std::size_t count, double scale, double shift) {
    std::vector<double> values;
    for (std::size_t k = 0; k < count; ++k)
        values.push_back(shift - scale * std::log(1.0 - (static_cast<double>(k) + 0.5) / static_cast<double>(count)));
    return values;
}

fsig::Table grid_table(double value) {
    return {{0.01, 0.1, 0.5, 1.5}, {0.001, 0.004, 0.02, 0.07}, std::vector<std::vector<double>>(4, std::vector<double>(4, value))};
}

// A nominal cell with one group of the four tables on the 4 by 4 grid
fsig::Cell nominal_cell(double nominal) {
    fsig::Cell cell;
    cell.name = "fsig_test_inv";
    cell.area = 1.0;
    cell.pg_pins = {"VGND", "VNB", "VPB", "VPWR"};
    fsig::Pin input;
    input.name = "A";
    input.direction = "input";
    input.capacitance = 0.002;
    fsig::Pin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "!A";
    fsig::TimingGroup group;
    group.related_pin = "A";
    group.timing_sense = "negative_unate";
    group.cell_rise = group.cell_fall = group.rise_transition = group.fall_transition = grid_table(nominal);
    output.timing.push_back(group);
    cell.pins = {input, output};
    return cell;
}

// Per-sample groups whose every entry takes the sample's value
std::vector<std::vector<fsig::TimingGroup>> sample_groups(const fsig::Cell& cell, const std::vector<double>& values) {
    std::vector<std::vector<fsig::TimingGroup>> samples;
    for (double value : values) {
        fsig::TimingGroup group = cell.pins[1].timing[0];
        group.cell_rise = group.cell_fall = group.rise_transition = group.fall_transition = grid_table(value);
        samples.push_back({group});
    }
    return samples;
}

fsig::Axes sigma_grid() { return {{0.01, 0.1, 0.5, 1.5}, {0.001, 0.004, 0.02, 0.07}}; }

const fsig::SigmaTable& sigma_table(const fsig::TimingGroup& group, const std::string& kind, const std::string& type) {
    for (const auto& table : group.sigma)
        if (table.kind == kind && table.sigma_type == type) return table;
    FAIL("no " << kind << " " << type << " sigma table");
    return group.sigma.front();
}

fsig::LibraryHeader hd_header() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') FAIL("PDK_ROOT is not set");
    return fsig::read_header_file(std::string(root) +
                                  "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

fsig::Moments moments_of(double mean, double deviation, double skewness) {
    fsig::Moments moments;
    moments.count = 100;
    moments.mean = mean;
    moments.deviation = deviation;
    moments.skewness = skewness;
    return moments;
}

double quantile(double mean, double deviation, double skewness, double z) {
    return fsig::lognormal_quantile(moments_of(mean, deviation, skewness), z);
}

double cornish_fisher(double mean, double deviation, double skewness, double z) {
    return mean + deviation * (z + (z * z - 1.0) * skewness / 6.0);
}

double normal_probability(double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); }

// Standard normal quantile by bisection of erfc
double normal_quantile(double probability) {
    double low = -10.0, high = 10.0;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        if (normal_probability(middle) < probability)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// Textbook tau + beta exp(shape z) in long double, mirrored for a negative skewness
long double textbook_quantile(long double mean, long double deviation, long double skewness, long double z) {
    if (skewness < 0) return 2 * mean - textbook_quantile(mean, deviation, -skewness, -z);
    const long double a = std::cbrt(1 + skewness * skewness / 2 + skewness * std::sqrt(1 + skewness * skewness / 4));
    const long double w = a + 1 / a - 1;
    const long double shape = std::sqrt(std::log(w));
    const long double beta = deviation / std::sqrt(w * (w - 1));
    const long double tau = mean - beta * std::sqrt(w);
    return tau + beta * std::exp(shape * z);
}

}  // namespace

TEST_CASE("sigma: moments of a two-level sample have their closed form", "[sigma]") {
    std::cout << "sigma: moments of 30 zeros and 10 ones\n";
    const fsig::Moments moments = fsig::sample_moments(two_level_sample());
    CHECK(moments.count == 40);
    CHECK(moments.mean == Approx(0.25));
    CHECK(moments.deviation == Approx(std::sqrt(7.5 / 39.0)));
    CHECK(moments.skewness == Approx(2.0 / std::sqrt(3.0)));

    // Reversing the levels flips the skewness only
    std::vector<double> flipped;
    for (double value : two_level_sample()) flipped.push_back(1.0 - value);
    const fsig::Moments other = fsig::sample_moments(flipped);
    CHECK(other.mean == Approx(0.75));
    CHECK(other.deviation == Approx(moments.deviation));
    CHECK(other.skewness == Approx(-moments.skewness));
}

TEST_CASE("sigma: a two-level sample gives the lognormal quantiles of its closed form", "[sigma]") {
    std::cout << "sigma: early and late of 30 zeros and 10 ones about a nominal below their mean\n";
    const fsig::Sigma sigma = fsig::sigma_about(fsig::sample_moments(two_level_sample()), 0.2);

    // Skewness 2 / sqrt(3) gives a = 3^(1/3) exactly
    const double mean = 0.25, deviation = std::sqrt(7.5 / 39.0);
    const double a = std::cbrt(3.0), w = a + 1.0 / a - 1.0;
    const double shape = std::sqrt(std::log(w)), beta = deviation / std::sqrt(w * (w - 1.0));
    const double tau = mean - beta * std::sqrt(w);
    CHECK(sigma.late == Approx((tau + beta * std::exp(3.0 * shape) - 0.2) / 3.0).epsilon(1e-12));
    CHECK(sigma.early == Approx((0.2 - tau - beta * std::exp(-3.0 * shape)) / 3.0).epsilon(1e-12));
    CHECK(sigma.late == Approx(0.705488426).epsilon(1e-8));
    CHECK(sigma.early == Approx(0.252488797).epsilon(1e-8));

    // The low quantile stays above the lower bound tau of the distribution
    CHECK(0.2 - 3.0 * sigma.early > tau);
}

TEST_CASE("sigma: an exponential sample gives an early no lower than its true one and a late within 5% of it",
          "[sigma]") {
    std::cout << "sigma: 100 exponential quantiles of scale 4 ps shifted by 96 ps, about a nominal of 100 ps\n";
    std::vector<double> values;
    for (int k = 1; k <= 100; ++k) values.push_back(96.0 + 4.0 * -std::log(1.0 - (k - 0.5) / 100.0));
    const fsig::Moments moments = fsig::sample_moments(values);
    CHECK(moments.skewness == Approx(1.7593390).epsilon(1e-6));
    const fsig::Sigma sigma = fsig::sigma_about(moments, 100.0);

    // Take the true sigma from the exponential's own quantiles at plus and minus three
    const double true_late = (96.0 + 4.0 * -std::log(normal_probability(-3.0)) - 100.0) / 3.0;
    const double true_early = (100.0 - 96.0 - 4.0 * -std::log(normal_probability(3.0))) / 3.0;
    CHECK(true_late == Approx(7.476968).epsilon(1e-6));
    CHECK(true_early == Approx(1.331532).epsilon(1e-6));
    std::cout << "sigma: early " << sigma.early << " ps against " << true_early << ", late " << sigma.late
              << " ps against " << true_late << "\n";
    CHECK(sigma.early >= true_early);
    CHECK(std::fabs(sigma.late - true_late) <= 0.05 * true_late);
    CHECK(sigma.early == Approx(1.977531619).epsilon(1e-8));
    CHECK(sigma.late == Approx(7.290633913).epsilon(1e-8));
}

TEST_CASE("sigma: 99 normal values and one outlier give a positive early and the late of the definition", "[sigma]") {
    std::cout << "sigma: quantiles of N(100 ps, 5 ps) at (k - 0.5) / 99 for k = 1 to 99, and one value at 140 ps\n";
    std::vector<double> values;
    for (int k = 1; k <= 99; ++k) values.push_back(100.0 + 5.0 * normal_quantile((k - 0.5) / 99.0));
    values.push_back(140.0);
    const fsig::Moments moments = fsig::sample_moments(values);
    CHECK(moments.mean == Approx(100.4).epsilon(1e-9));
    CHECK(moments.skewness == Approx(2.314818663).epsilon(1e-8));
    CHECK(moments.skewness > 2.25);

    // The Cornish-Fisher quantile at -3 lies above the mean at this skewness
    CHECK(cornish_fisher(moments.mean, moments.deviation, moments.skewness, -3.0) > moments.mean);

    const fsig::Sigma sigma = fsig::sigma_about(moments, 100.0);
    std::cout << "sigma: skewness " << moments.skewness << ", early " << sigma.early << " ps, late " << sigma.late
              << " ps\n";
    CHECK(sigma.early > 0.0);
    CHECK(sigma.early == Approx(2.612860944).epsilon(1e-8));
    CHECK(sigma.late == Approx(13.350785163).epsilon(1e-8));
}

TEST_CASE("sigma: the lognormal quantile rises strictly with z at every skewness from -9 to 9", "[sigma]") {
    std::cout << "sigma: skewness from -9 to 9 in steps of 0.001, z from -4 to 4 in steps of 0.05\n";
    long falls = 0, checked = 0;
    std::string first_fall;
    for (int step = -9000; step <= 9000; ++step) {
        const double skewness = step / 1000.0;
        double previous = quantile(100.0, 5.0, skewness, -4.0);
        for (int point = 1; point <= 160; ++point) {
            const double z = -4.0 + point * 0.05;
            const double next = quantile(100.0, 5.0, skewness, z);
            ++checked;
            if (!(next > previous) && falls++ == 0)
                first_fall = "skewness " + std::to_string(skewness) + " at z " + std::to_string(z);
            previous = next;
        }
    }
    std::cout << "sigma: " << checked << " steps, " << falls << " not rising " << first_fall << "\n";
    CHECK(checked == 18001L * 160L);
    CHECK(falls == 0);
}

TEST_CASE("sigma: at skewness 0.3 the early and late agree with Cornish-Fisher within 1% of the deviation",
          "[sigma]") {
    std::cout << "sigma: lognormal against Cornish-Fisher at skewness 0.3, about the mean\n";
    const fsig::Moments moments = moments_of(0.0, 1.0, 0.3);
    const fsig::Sigma lognormal = fsig::sigma_about(moments, 0.0);
    const double late = cornish_fisher(0.0, 1.0, 0.3, 3.0) / 3.0, early = -cornish_fisher(0.0, 1.0, 0.3, -3.0) / 3.0;
    std::cout << "sigma: late " << lognormal.late << " against " << late << ", early " << lognormal.early
              << " against " << early << "\n";
    CHECK(std::fabs(lognormal.late - late) <= 0.01);
    CHECK(std::fabs(lognormal.early - early) <= 0.01);

    // The quantiles themselves part by three times as much, through the lognormal's kurtosis
    const double high = fsig::lognormal_quantile(moments, 3.0), low = fsig::lognormal_quantile(moments, -3.0);
    CHECK(high - cornish_fisher(0.0, 1.0, 0.3, 3.0) == Approx(0.0201226).epsilon(1e-5));
    CHECK(cornish_fisher(0.0, 1.0, 0.3, -3.0) - low == Approx(0.0242490).epsilon(1e-5));
}

TEST_CASE("sigma: the architecture's example gives a late of 13.72 ps about its nominal", "[sigma]") {
    std::cout << "sigma: nominal 100 ps, mean 104 ps, deviation 10 ps, skewness 0.5\n";
    const fsig::Moments example = moments_of(104.0, 10.0, 0.5);
    const fsig::Sigma sigma = fsig::sigma_about(example, 100.0);
    CHECK(sigma.late == Approx(13.7247263).epsilon(1e-8));
    CHECK(sigma.early == Approx(6.6762267).epsilon(1e-8));

    // About the mean the late is smaller by the 4 ps offset over three
    CHECK(fsig::sigma_about(example, 104.0).late == Approx(12.3913929).epsilon(1e-8));
    CHECK(fsig::sigma_about(example, 104.0).late == Approx(sigma.late - 4.0 / 3.0));
}

TEST_CASE("sigma: the quantile is normal just below skewness 0.001 and lognormal from it, on both signs", "[sigma]") {
    std::cout << "sigma: normal branch at the skewness limit\n";
    const double below = std::nextafter(fsig::least_lognormal_skewness, 0.0);
    for (double side : {1.0, -1.0})
        for (double z : {-3.0, -1.0, 0.5, 3.0}) {
            CHECK(quantile(100.0, 5.0, side * below, z) == 100.0 + 5.0 * z);
            CHECK(quantile(100.0, 5.0, side * 0.000999, z) == 100.0 + 5.0 * z);
        }
    CHECK(quantile(100.0, 5.0, 0.0, 3.0) == 115.0);

    // Take the jump at the limit, which is s (z^2 - 1) g / 6 to first order
    for (double side : {1.0, -1.0})
        for (double z : {3.0, -3.0}) {
            const double jump = quantile(100.0, 5.0, side * fsig::least_lognormal_skewness, z) - (100.0 + 5.0 * z);
            std::cout << "sigma: jump at skewness " << side * fsig::least_lognormal_skewness << " and z " << z << ": "
                      << jump << " ps\n";
            CHECK(jump == Approx(side * 5.0 * 8.0 * 0.001 / 6.0).epsilon(1e-3));
            CHECK(std::fabs(jump) < 0.007);
            const double above = quantile(100.0, 5.0, side * 0.001001, z) - (100.0 + 5.0 * z);
            CHECK(above == Approx(side * 5.0 * 8.0 * 0.001001 / 6.0).epsilon(1e-3));
        }
}

TEST_CASE("sigma: a negative skewness mirrors the quantile about the mean", "[sigma]") {
    std::cout << "sigma: q(z; m, s, -g) = 2m - q(-z; m, s, g)\n";
    for (double skewness : {0.001, 0.0011, 0.05, 0.3, 1.0, 1.76, 2.25, 4.0, 9.0})
        for (double z = -4.0; z <= 4.0; z += 0.5) {
            const double mirrored = quantile(104.0, 10.0, -skewness, z);
            CHECK(std::fabs(mirrored - (2.0 * 104.0 - quantile(104.0, 10.0, skewness, -z))) < 1e-12);
        }

    // A left-skewed sample has its long tail on the early side
    const fsig::Sigma left = fsig::sigma_about(moments_of(100.0, 10.0, -0.5), 100.0);
    const fsig::Sigma right = fsig::sigma_about(moments_of(100.0, 10.0, 0.5), 100.0);
    CHECK(left.early == Approx(right.late));
    CHECK(left.late == Approx(right.early));
    CHECK(left.early > left.late);
}

TEST_CASE("sigma: the lognormal quantile has the sample's mean, deviation and skewness", "[sigma]") {
    std::cout << "sigma: moments of the quantile integrated over the standard normal\n";
    for (double skewness : {-9.0, -2.0, -0.3, 0.001, 0.3, 0.5, 1.76, 2.5, 9.0}) {
        double mean = 0.0, second = 0.0, third = 0.0;
        const double step = 1e-3, pi = std::acos(-1.0);
        for (int point = -16000; point <= 16000; ++point) {
            const double z = point * step;
            const double weight = step * std::exp(-z * z / 2.0) / std::sqrt(2.0 * pi);
            const double away = quantile(104.0, 10.0, skewness, z) - 104.0;
            mean += weight * away;
            second += weight * away * away;
            third += weight * away * away * away;
        }
        std::cout << "sigma: skewness " << skewness << ": mean offset " << mean << ", deviation "
                  << std::sqrt(second) << ", skewness " << third / std::pow(second, 1.5) << "\n";
        CHECK(std::fabs(mean) < 1e-9);
        CHECK(std::sqrt(second) == Approx(10.0).epsilon(1e-9));
        CHECK(third / std::pow(second, 1.5) == Approx(skewness).epsilon(1e-7));
    }
}

TEST_CASE("sigma: the lognormal quantile keeps its digits at small skewness", "[sigma]") {
    std::cout << "sigma: against tau + beta exp(shape z) in long double\n";
    for (double skewness : {0.001, 0.002, 0.01, 0.3, 1.76, 9.0, -0.001, -0.5})
        for (double z : {-4.0, -3.0, -1.0, 0.0, 2.0, 3.0, 4.0}) {
            const long double expected = textbook_quantile(100.0L, 5.0L, skewness, z);
            CHECK(std::fabs(quantile(100.0, 5.0, skewness, z) - static_cast<double>(expected)) < 1e-9);
        }
}

TEST_CASE("sigma: the quantile refuses moments that are not finite or have no spread", "[sigma]") {
    std::cout << "sigma: garbled moments\n";
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    CHECK_NOTHROW(quantile(100.0, 1e-12, 0.5, 3.0));
    CHECK_THAT(error_of([] { quantile(100.0, 0.0, 0.5, 3.0); }), ContainsSubstring("no quantile"));
    CHECK_THAT(error_of([] { quantile(100.0, -5.0, 0.5, 3.0); }), ContainsSubstring("no quantile"));
    CHECK_THAT(error_of([&] { quantile(nan, 5.0, 0.5, 3.0); }), ContainsSubstring("no quantile"));
    CHECK_THAT(error_of([&] { quantile(100.0, infinity, 0.5, 3.0); }), ContainsSubstring("no quantile"));
    CHECK_THAT(error_of([&] { quantile(100.0, 5.0, nan, 3.0); }), ContainsSubstring("no quantile"));
    CHECK_THAT(error_of([&] { quantile(100.0, 5.0, 0.5, nan); }), ContainsSubstring("no quantile"));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments_of(100.0, 5.0, nan), 100.0); }),
               ContainsSubstring("no quantile"));
}

TEST_CASE("sigma: a symmetric sample centred on nominal gives both equal to its deviation", "[sigma]") {
    std::cout << "sigma: symmetric sample\n";
    std::vector<double> values;
    for (int k = -20; k <= 20; ++k) values.push_back(0.3 + 0.001 * k);
    const fsig::Moments moments = fsig::sample_moments(values);
    CHECK(std::fabs(moments.skewness) < 1e-9);
    const fsig::Sigma sigma = fsig::sigma_about(moments, 0.3);
    CHECK(sigma.early == Approx(moments.deviation));
    CHECK(sigma.late == Approx(moments.deviation));
}

TEST_CASE("sigma: too few, non-finite and all-equal samples fail", "[sigma]") {
    std::cout << "sigma: bad samples\n";
    std::vector<double> values = exponential_sample(fsig::least_sigma_samples, 1.0, 0.0);
    CHECK_NOTHROW(fsig::sample_moments(values));
    values.pop_back();
    CHECK_THAT(error_of([&] { fsig::sample_moments(values); }), ContainsSubstring("at least 30 samples"));

    values = exponential_sample(40, 1.0, 0.0);
    values[7] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THAT(error_of([&] { fsig::sample_moments(values); }), ContainsSubstring("sample 7"));
    values[7] = std::numeric_limits<double>::infinity();
    CHECK_THAT(error_of([&] { fsig::sample_moments(values); }), ContainsSubstring("not a finite number"));

    CHECK_THAT(error_of([&] { fsig::sample_moments(std::vector<double>(100, 0.25)); }), ContainsSubstring("all equal"));

    // One value a little above 99 equal ones is a sample that varied
    std::vector<double> nearly(100, 0.25);
    nearly.back() = 0.25 + 1e-12;
    CHECK_NOTHROW(fsig::sample_moments(nearly));
}

TEST_CASE("sigma: a nominal outside the quantiles at three sigma fails", "[sigma]") {
    std::cout << "sigma: nominal beyond the sample\n";
    const fsig::Moments moments = fsig::sample_moments(two_level_sample());
    const double low = fsig::lognormal_quantile(moments, -3.0), high = fsig::lognormal_quantile(moments, 3.0);
    CHECK_NOTHROW(fsig::sigma_about(moments, low + 1e-9));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments, low - 1e-6); }), ContainsSubstring("outside"));
    CHECK_NOTHROW(fsig::sigma_about(moments, high - 1e-9));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments, high + 1e-6); }), ContainsSubstring("outside"));
    CHECK_THAT(error_of([&] { fsig::sigma_about(moments, std::nan("")); }), ContainsSubstring("finite"));
}

TEST_CASE("sigma: the sigma axis holds both ends and spreads by position", "[sigma]") {
    std::cout << "sigma: sub-grid of refined axes\n";
    const std::vector<double> nine{1, 2, 3, 4, 5, 6, 7, 8, 9};
    CHECK(fsig::sigma_axis(nine) == std::vector<double>{1, 4, 6, 9});
    const std::vector<double> twelve{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12};
    CHECK(fsig::sigma_axis(twelve) == std::vector<double>{1, 5, 8, 12});
    const std::vector<double> four{1, 2, 3, 4};
    CHECK(fsig::sigma_axis(four) == four);
    CHECK_THAT(error_of([] { fsig::sigma_axis({1, 2, 3}); }), ContainsSubstring("cannot hold"));
}

TEST_CASE("lvf: early and late reach the right groups through the writer and back", "[lvf]") {
    std::cout << "lvf: a sample of skewness near 2 through the estimator, the writer and the reader\n";
    const double nominal = 0.100;
    const std::vector<double> values = exponential_sample(100, 0.004, 0.096);
    const fsig::Moments moments = fsig::sample_moments(values);
    CHECK(moments.skewness > 1.5);
    const fsig::Sigma expected = fsig::sigma_about(moments, nominal);

    // Keep early and late far apart, so that a swap of the two shows
    REQUIRE(expected.late > 2.0 * expected.early);

    const fsig::Cell cell = nominal_cell(nominal);
    const fsig::MonteCarloResult result = fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, values));
    CHECK(result.entries.size() == 4 * 16);

    // Write the cell and read it back
    TempDir directory;
    const std::string path = directory.file("lvf.lib");
    fsig::write_library(path, "fsig_lvf", hd_header(), {result.cell});
    const std::vector<fsig::Cell> read = fsig::read_cells(fsig::read_liberty(path));
    REQUIRE(read.size() == 1);
    const fsig::TimingGroup& group = read[0].pins[1].timing.at(0);
    REQUIRE(group.sigma.size() == 8);
    for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const fsig::SigmaTable& early = sigma_table(group, kind, "early");
        const fsig::SigmaTable& late = sigma_table(group, kind, "late");
        CHECK(early.table.index_1 == sigma_grid().slew);
        CHECK(early.table.index_2 == sigma_grid().load);
        CHECK(early.table.values[2][1] == Approx(expected.early).epsilon(1e-8));
        CHECK(late.table.values[2][1] == Approx(expected.late).epsilon(1e-8));
    }
    const std::string text = fsig::read_text_file(path);
    CHECK_THAT(text, ContainsSubstring("ocv_sigma_cell_rise (\"fsig_delay_4x4\") {"));
    CHECK_THAT(text, ContainsSubstring("sigma_type : \"late\";"));
}

namespace {

const char* const sigma_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::optional<fsig::Table>& kind_table(fsig::TimingGroup& group, std::size_t kind) {
    std::optional<fsig::Table>* tables[] = {&group.cell_rise, &group.cell_fall, &group.rise_transition,
                                           &group.fall_transition};
    return *tables[kind];
}

// Three slews by four loads, so that a transposed read runs off the table
fsig::Axes oblong_grid() { return {{0.01, 0.5, 1.5}, {0.001, 0.004, 0.02, 0.07}}; }

// Nominal delay, and mean and spread of the samples, that differ at every point and for every kind
double varying_nominal(std::size_t kind, std::size_t slew, std::size_t load) {
    return 0.05 + 0.01 * kind + 0.03 * slew + 0.007 * load;
}
double varying_spread(std::size_t kind, std::size_t slew, std::size_t load) {
    return 0.0001 * (1.0 + 3.0 * slew + 5.0 * load) * (1.0 + 0.25 * kind);
}
double varying_mean_offset(std::size_t kind, std::size_t slew, std::size_t load) {
    return varying_spread(kind, slew, load) * (0.1 + 0.15 * slew + 0.05 * load);
}

// Skewed unit draws: exponential quantiles at (k + 0.5) / 40 less their mean of about 1
std::vector<double> unit_draws() { return exponential_sample(40, 1.0, -1.0); }

// Sample k at a sigma point: the nominal plus the point's offset plus its spread times draw k
double varying_sample(std::size_t kind, std::size_t nominal_slew, std::size_t slew, std::size_t load, double draw) {
    return varying_nominal(kind, nominal_slew, load) + varying_mean_offset(kind, slew, load) +
           varying_spread(kind, slew, load) * draw;
}

}  // namespace

TEST_CASE("lvf: sigma tables keep their slew rows and load columns through the writer and back", "[lvf]") {
    std::cout << "lvf: samples that differ at every point of a 3 by 4 sigma grid, written and read back\n";
    const fsig::Axes nominal_grid = sigma_grid();
    const fsig::Axes grid = oblong_grid();
    const std::size_t nominal_rows[] = {0, 2, 3};

    // Give every nominal entry its own value
    fsig::Cell cell = nominal_cell(0.1);
    for (std::size_t kind = 0; kind < 4; ++kind) {
        fsig::Table& table = *kind_table(cell.pins[1].timing[0], kind);
        for (std::size_t i = 0; i < nominal_grid.slew.size(); ++i)
            for (std::size_t j = 0; j < nominal_grid.load.size(); ++j) table.values[i][j] = varying_nominal(kind, i, j);
    }

    // Draw every sample on the sigma grid, its rows the slews and its columns the loads
    const std::vector<double> draws = unit_draws();
    std::vector<std::vector<fsig::TimingGroup>> samples;
    for (double draw : draws) {
        fsig::TimingGroup group = cell.pins[1].timing[0];
        for (std::size_t kind = 0; kind < 4; ++kind) {
            fsig::Table table{grid.slew, grid.load, {}};
            for (std::size_t i = 0; i < grid.slew.size(); ++i) {
                table.values.emplace_back();
                for (std::size_t j = 0; j < grid.load.size(); ++j)
                    table.values.back().push_back(varying_sample(kind, nominal_rows[i], i, j, draw));
            }
            kind_table(group, kind) = table;
        }
        samples.push_back({group});
    }

    // Work out each point's sigma on its own, and check that no two points share one
    std::vector<std::vector<std::vector<fsig::Sigma>>> expected(4);
    std::vector<double> every;
    for (std::size_t kind = 0; kind < 4; ++kind)
        for (std::size_t i = 0; i < grid.slew.size(); ++i) {
            expected[kind].emplace_back();
            for (std::size_t j = 0; j < grid.load.size(); ++j) {
                std::vector<double> values;
                for (double draw : draws) values.push_back(varying_sample(kind, nominal_rows[i], i, j, draw));
                const fsig::Sigma sigma =
                    fsig::sigma_about(fsig::sample_moments(values), varying_nominal(kind, nominal_rows[i], j));
                expected[kind].back().push_back(sigma);
                every.push_back(sigma.early);
                every.push_back(sigma.late);
            }
        }
    std::sort(every.begin(), every.end());
    for (std::size_t k = 1; k < every.size(); ++k) CHECK(every[k] > every[k - 1] * (1.0 + 1e-6));

    // Estimate, write and read back
    const fsig::MonteCarloResult result = fsig::estimate_sigma(cell, grid, samples);
    CHECK(result.entries.size() == 4 * 12);
    TempDir directory;
    const std::string path = directory.file("oblong.lib");
    fsig::write_library(path, "fsig_lvf", hd_header(), {result.cell});
    const std::vector<fsig::Cell> read = fsig::read_cells(fsig::read_liberty(path));
    REQUIRE(read.size() == 1);
    const fsig::TimingGroup& group = read[0].pins[1].timing.at(0);
    REQUIRE(group.sigma.size() == 8);

    // Entry (i, j) of every table must belong to slew i and load j
    for (std::size_t kind = 0; kind < 4; ++kind)
        for (const char* type : {"early", "late"}) {
            const fsig::Table& table = sigma_table(group, sigma_kinds[kind], type).table;
            CHECK(table.index_1 == grid.slew);
            CHECK(table.index_2 == grid.load);
            REQUIRE(table.values.size() == grid.slew.size());
            for (std::size_t i = 0; i < grid.slew.size(); ++i) {
                REQUIRE(table.values[i].size() == grid.load.size());
                for (std::size_t j = 0; j < grid.load.size(); ++j) {
                    const fsig::Sigma& sigma = expected[kind][i][j];
                    const double want = std::string(type) == "early" ? sigma.early : sigma.late;
                    INFO(sigma_kinds[kind] << " " << type << " at slew " << grid.slew[i] << " and load "
                                           << grid.load[j]);
                    CHECK(table.values[i][j] == Approx(want).epsilon(1e-8));
                }
            }
        }
    CHECK_THAT(fsig::read_text_file(path), ContainsSubstring("ocv_sigma_cell_rise (\"fsig_delay_3x4\") {"));
}

TEST_CASE("lvf: OpenSTA and Yosys read a library with sigma tables with no warning", "[lvf]") {
    std::cout << "lvf: read the sigma tables in OpenSTA and Yosys\n";
    REQUIRE(std::system("command -v sta > /dev/null 2>&1") == 0);
    REQUIRE(std::system("command -v yosys > /dev/null 2>&1") == 0);
    const fsig::Cell cell = nominal_cell(0.1);
    const fsig::MonteCarloResult result =
        fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, exponential_sample(40, 0.004, 0.096)));
    TempDir directory;
    const std::string path = directory.file("lvf.lib");
    fsig::write_library(path, "fsig_lvf", hd_header(), {result.cell});

    const std::string script = directory.file("read.tcl");
    fsig::write_text_file(script, "sta::set_pocv_mode normal\nread_liberty " + path + "\nputs \"fsig: read\"\nexit\n");
    const std::string log = directory.file("sta.log");
    CHECK(std::system(("sta -no_init -exit " + script + " > " + log + " 2>&1").c_str()) == 0);
    std::string output = fsig::read_text_file(log);
    std::cout << output;
    CHECK_THAT(output, ContainsSubstring("fsig: read"));
    CHECK_THAT(output, !ContainsSubstring("Warning") && !ContainsSubstring("Error"));

    CHECK(std::system(("yosys -p 'read_liberty -lib " + path + "' > " + log + " 2>&1").c_str()) == 0);
    output = fsig::read_text_file(log);
    CHECK_THAT(output, ContainsSubstring("Imported 1 cell types"));
    CHECK_THAT(output, !ContainsSubstring("Warning") && !ContainsSubstring("ERROR"));
}

TEST_CASE("lvf: the writer refuses half, doubled and negative sigma tables", "[lvf]") {
    std::cout << "lvf: bad sigma tables\n";
    const fsig::Cell cell = nominal_cell(0.1);
    const fsig::MonteCarloResult result =
        fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, exponential_sample(40, 0.004, 0.096)));
    const fsig::LibraryHeader header = hd_header();
    auto write = [&](const fsig::Cell& changed) { fsig::format_library("fsig_lvf", header, {changed}); };
    CHECK_NOTHROW(write(result.cell));

    fsig::Cell half = result.cell;
    half.pins[1].timing[0].sigma.pop_back();
    CHECK_THAT(error_of([&] { write(half); }), ContainsSubstring("fall_transition has early sigma without late"));

    fsig::Cell doubled = result.cell;
    doubled.pins[1].timing[0].sigma.push_back(doubled.pins[1].timing[0].sigma.front());
    CHECK_THAT(error_of([&] { write(doubled); }), ContainsSubstring("given twice"));

    fsig::Cell negative = result.cell;
    negative.pins[1].timing[0].sigma[3].table.values[1][2] = -1e-4;
    CHECK_THAT(error_of([&] { write(negative); }), ContainsSubstring("cannot be negative"));

    fsig::Cell unknown = result.cell;
    unknown.pins[1].timing[0].sigma[0].sigma_type = "mean";
    CHECK_THAT(error_of([&] { write(unknown); }), ContainsSubstring("early or late"));

    fsig::Cell orphan = result.cell;
    orphan.pins[1].timing[0].cell_rise.reset();
    orphan.pins[1].timing[0].rise_transition.reset();
    CHECK_THAT(error_of([&] { write(orphan); }), ContainsSubstring("no nominal cell_rise"));
}

TEST_CASE("lvf: the reader refuses an unknown sigma_type and a doubled sigma group", "[lvf]") {
    std::cout << "lvf: bad sigma groups read back\n";
    const fsig::Cell cell = nominal_cell(0.1);
    const fsig::MonteCarloResult result =
        fsig::estimate_sigma(cell, sigma_grid(), sample_groups(cell, exponential_sample(40, 0.004, 0.096)));
    const std::string text = fsig::format_library("fsig_lvf", hd_header(), {result.cell});
    CHECK_NOTHROW(fsig::read_cells(fsig::parse_liberty(text, "good.lib")));

    std::string garbled = text;
    garbled.replace(garbled.find("sigma_type : \"late\""), 19, "sigma_type : \"mean\"");
    CHECK_THAT(error_of([&] { fsig::read_cells(fsig::parse_liberty(garbled, "garbled.lib")); }),
               ContainsSubstring("not early or late"));

    std::string doubled = text;
    doubled.replace(doubled.find("sigma_type : \"late\""), 19, "sigma_type : \"early\"");
    CHECK_THAT(error_of([&] { fsig::read_cells(fsig::parse_liberty(doubled, "doubled.lib")); }),
               ContainsSubstring("given twice"));
}

TEST_CASE("lvf: the estimator takes each entry about its nominal and refuses a mismatched sample", "[lvf]") {
    std::cout << "lvf: estimator on groups\n";
    fsig::Cell cell = nominal_cell(0.1);
    const std::vector<double> values = exponential_sample(50, 0.004, 0.096);
    auto samples = sample_groups(cell, values);

    // An entry whose nominal differs from its neighbours moves only its own sigma
    cell.pins[1].timing[0].cell_fall->values[3][0] = 0.098;
    const fsig::MonteCarloResult result = fsig::estimate_sigma(cell, sigma_grid(), samples);
    const fsig::Moments moments = fsig::sample_moments(values);
    const auto& group = result.cell.pins[1].timing[0];
    CHECK(sigma_table(group, "cell_fall", "late").table.values[3][0] ==
          Approx(fsig::sigma_about(moments, 0.098).late));
    CHECK(sigma_table(group, "cell_fall", "late").table.values[0][3] ==
          Approx(fsig::sigma_about(moments, 0.1).late));

    // A sample without the group, and a sigma point off the nominal grid, fail
    auto missing = samples;
    missing[4].clear();
    CHECK_THAT(error_of([&] { fsig::estimate_sigma(cell, sigma_grid(), missing); }),
               ContainsSubstring("sample 4 has no group A negative_unate"));
    fsig::Axes off = sigma_grid();
    off.load[2] = 0.021;
    CHECK_THAT(error_of([&] { fsig::estimate_sigma(cell, off, samples); }), ContainsSubstring("not a point"));
}

TEST_CASE("lvf: the Monte Carlo plan comes from cells.toml", "[lvf]") {
    std::cout << "lvf: [montecarlo] table\n";
    TempDir directory;
    auto plan_of = [&](const std::string& text) {
        const std::string path = directory.file("cells.toml");
        fsig::write_text_file(path, text);
        return fsig::read_montecarlo_plan(path);
    };
    const fsig::MonteCarloPlan plan = plan_of("[montecarlo]\nseed = 1000\nsamples = 100\n");
    CHECK(plan.seed == 1000);
    CHECK(plan.samples == 100);
    CHECK(plan_of("[montecarlo]\nseed = 1\nsamples = 30\n").samples == 30);
    CHECK_THAT(error_of([&] { plan_of("[montecarlo]\nseed = 1\nsamples = 29\n"); }), ContainsSubstring("samples 29"));
    CHECK_THAT(error_of([&] { plan_of("[montecarlo]\nseed = 0\nsamples = 100\n"); }), ContainsSubstring("seed 0"));
    CHECK_THAT(error_of([&] { plan_of("[montecarlo]\nseed = 1000\n"); }), ContainsSubstring("needs integer"));
    CHECK_THAT(error_of([&] { plan_of("[ci]\n"); }), ContainsSubstring("no [montecarlo]"));
}

TEST_CASE("lvf: every sample deck carries its own seed, read back by the direct check", "[lvf]") {
    std::cout << "lvf: render the sample decks of cells.toml and read their seeds back with scripts/direct_mc.py\n";
    const fs::path root(FSIG_SOURCE_DIR);
    const fsig::MonteCarloPlan plan = fsig::read_montecarlo_plan((root / "cells.toml").string());

    // Render every sample of a small two-state cell with the project's deck templates
    fsig::CharSetup setup;
    setup.job_name = "fsig_test_inv.tt.coupled";
    setup.deck_template = fsig::read_text_file(root / "decks/comb.sp");
    setup.state_template = fsig::read_text_file(root / "decks/comb_state.sp");
    fsig::DeckSpec spec;
    spec.title = "fsig_test_inv";
    spec.cell = "fsig_test_inv";
    spec.ports = {"A", "Y", "VGND", "VPWR"};
    spec.inputs = {"A"};
    spec.output = "Y";
    spec.supplies = {{"VPWR", 1.8}, {"VGND", 0.0}};
    spec.section = "tt_mm";
    spec.models = "/made/up/models/sky130.lib.spice";
    spec.model_fingerprint = "made-up fingerprint";
    spec.thresholds = {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8};
    spec.drive_ohms = 10e3;
    spec.states = {{{"A", "Y", "negative_unate", {}}, {{0.01, 0.0005}, {1.5, 0.07}}}};
    TempDir directory;
    for (std::size_t sample = 0; sample < plan.samples; ++sample) {
        const fsig::Deck deck = fsig::render_sample_deck(setup, spec, plan, sample);
        CHECK_THAT(deck.text, ContainsSubstring(".lib \"models/sky130.lib.spice\" tt_mm"));
        fsig::write_text_file(directory.path / ("sample-" + std::to_string(sample) + ".sp"), deck.text);
    }

    // Read the seeds back as the direct check does before it simulates
    const std::string log = directory.file("seeds.log");
    const std::string command = "python3 '" + (root / "scripts/direct_mc.py").string() + "' --cells '" +
                                (root / "cells.toml").string() + "' --entries '" + (root / "flow/direct_mc.toml").string() +
                                "' --seeds-only --decks '" + directory.path.string() + "' > '" + log + "' 2>&1";
    const int status = std::system(command.c_str());
    const std::string output = fsig::read_text_file(log);
    std::cout << output;
    CHECK(status == 0);
    CHECK_THAT(output, ContainsSubstring("direct-mc: seeds: PASS"));
}
