// Sigma estimator for LVF
#pragma once

#include <cstddef>
#include <vector>

namespace fsig {

// Fewest samples that a skewness, and so a sigma, is estimated from
constexpr std::size_t least_sigma_samples = 30;

// Sample moments: the standard deviation divides by n - 1, the skewness is m3 / m2^1.5 of the central moments
struct Moments {
    std::size_t count = 0;
    double mean = 0.0;
    double deviation = 0.0;
    double skewness = 0.0;
};

// Throws on fewer than least_sigma_samples values, a value that is not finite, or a sample whose values are all equal
Moments sample_moments(const std::vector<double>& values);

// Early and late sigma about the nominal value, from the sample's quantiles at plus and minus three sigma
struct Sigma {
    double early = 0.0;
    double late = 0.0;
};

// Below this absolute skewness the quantile is the normal one, mean + deviation z
constexpr double least_lognormal_skewness = 0.001;

// Quantile at z standard normal units of the three-parameter lognormal with the sample's mean, deviation and
// skewness, mirrored about the mean for a negative skewness. Unlike the Cornish-Fisher expansion it rises
// with z at every skewness. Throws on moments that are not finite or a deviation that is not positive.
double lognormal_quantile(const Moments& moments, double z);

// late = (q(+3) - nominal) / 3 and early = (nominal - q(-3)) / 3; throws when either comes out negative
Sigma sigma_about(const Moments& moments, double nominal);

// Sub-grid of an axis that holds both of its ends: the points at positions round(k (N - 1) / (count - 1))
std::vector<double> sigma_axis(const std::vector<double>& axis, std::size_t count = 4);

}  // namespace fsig
