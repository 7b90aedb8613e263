// Sigma estimator for LVF
#include "char/sigma.h"

#include <fmt/format.h>

#include <cmath>
#include <stdexcept>

namespace fsig {

Moments sample_moments(const std::vector<double>& values) {
    if (values.size() < least_sigma_samples)
        throw std::runtime_error(fmt::format("a sigma needs at least {} samples, and this one has {}",
                                             least_sigma_samples, values.size()));
    for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]))
            throw std::runtime_error(fmt::format("sample {} is {}, not a finite number", k, values[k]));

    Moments moments;
    moments.count = values.size();
    const double count = static_cast<double>(values.size());
    double sum = 0.0;
    for (double value : values) sum += value;
    moments.mean = sum / count;

    // Sum the central moments
    double second = 0.0, third = 0.0;
    for (double value : values) {
        const double away = value - moments.mean;
        second += away * away;
        third += away * away * away;
    }
    if (!(second > 0.0))
        throw std::runtime_error(fmt::format("the {} samples are all equal ({}), so the draws did not vary",
                                             values.size(), values.front()));
    moments.deviation = std::sqrt(second / (count - 1.0));
    moments.skewness = (third / count) / std::pow(second / count, 1.5);
    return moments;
}

double lognormal_quantile(const Moments& moments, double z) {
    if (!std::isfinite(moments.mean) || !std::isfinite(moments.skewness) || !std::isfinite(z) ||
        !std::isfinite(moments.deviation) || !(moments.deviation > 0.0))
        throw std::runtime_error(fmt::format("no quantile at z {} of mean {}, deviation {} and skewness {}", z,
                                             moments.mean, moments.deviation, moments.skewness));
    if (std::fabs(moments.skewness) < least_lognormal_skewness) return moments.mean + moments.deviation * z;

    // Solve (w + 2)^2 (w - 1) = g^2 for w = exp(shape^2)
    // Carry a - 1 and w - 1 rather than a and w, because w - 1 is near g^2 / 9 and would lose its digits
    // to the 1 at small skewness.
    const double skew = std::fabs(moments.skewness);
    const double cube = skew * skew / 2.0 + skew * std::sqrt(1.0 + skew * skew / 4.0);
    const double a_less_one = std::expm1(std::log1p(cube) / 3.0);
    const double w_less_one = a_less_one * a_less_one / (1.0 + a_less_one);
    const double shape = std::sqrt(std::log1p(w_less_one));

    // Write tau + beta exp(shape z) about the mean, mirrored for a left skew
    const double side = moments.skewness > 0.0 ? 1.0 : -1.0;
    const double spread = std::expm1(shape * side * z - shape * shape / 2.0) / std::sqrt(w_less_one);
    const double quantile = moments.mean + side * moments.deviation * spread;
    if (!std::isfinite(quantile))
        throw std::runtime_error(fmt::format("the quantile at z {} of mean {}, deviation {} and skewness {} is {}", z,
                                             moments.mean, moments.deviation, moments.skewness, quantile));
    return quantile;
}

Sigma sigma_about(const Moments& moments, double nominal) {
    if (!std::isfinite(nominal)) throw std::runtime_error("the nominal value is not a finite number");
    const double low = lognormal_quantile(moments, -3.0), high = lognormal_quantile(moments, 3.0);
    Sigma sigma;
    sigma.late = (high - nominal) / 3.0;
    sigma.early = (nominal - low) / 3.0;
    if (sigma.early < 0.0 || sigma.late < 0.0)
        throw std::runtime_error(fmt::format(
            "nominal {:.6g} lies outside the sample's quantiles at minus and plus three sigma ({:.6g}, {:.6g}): mean "
            "{:.6g}, deviation {:.4g}, skewness {:.3f}", nominal, low, high, moments.mean, moments.deviation,
            moments.skewness));
    return sigma;
}

std::vector<double> sigma_axis(const std::vector<double>& axis, std::size_t count) {
    if (count < 2) throw std::runtime_error("a sigma axis needs at least two points");
    if (axis.size() < count)
        throw std::runtime_error(fmt::format("an axis of {} points cannot hold a sigma axis of {}", axis.size(), count));
    std::vector<double> points;
    for (std::size_t k = 0; k < count; ++k) {
        const double position = static_cast<double>(k) * static_cast<double>(axis.size() - 1) /
                                static_cast<double>(count - 1);
        points.push_back(axis[static_cast<std::size_t>(std::lround(position))]);
    }
    return points;
}

}  // namespace fsig
