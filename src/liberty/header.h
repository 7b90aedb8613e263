// Liberty library header
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/reader.h"

namespace fsig {

struct OperatingConditions {
    std::string name;
    double process = 0.0;
    double temperature = 0.0;
    double voltage = 0.0;
    std::string tree_type;
};

// Times values[i][j] at which an input of slew index_1[i] reaches normalized voltage index_2[j]
struct DriverWaveform {
    std::string template_name;
    std::string name;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

struct WaveformPoint {
    double time = 0.0;
    double voltage = 0.0;
};

// Fractions of the supply (0.5 for 50 %)
struct Thresholds {
    double input_rise = 0.0;
    double input_fall = 0.0;
    double output_rise = 0.0;
    double output_fall = 0.0;
    double slew_lower_rise = 0.0;
    double slew_lower_fall = 0.0;
    double slew_upper_rise = 0.0;
    double slew_upper_fall = 0.0;
};

struct LibraryHeader {
    double input_threshold_pct_rise = 0.0;
    double input_threshold_pct_fall = 0.0;
    double output_threshold_pct_rise = 0.0;
    double output_threshold_pct_fall = 0.0;
    double slew_lower_threshold_pct_rise = 0.0;
    double slew_lower_threshold_pct_fall = 0.0;
    double slew_upper_threshold_pct_rise = 0.0;
    double slew_upper_threshold_pct_fall = 0.0;
    double slew_derate_from_library = 0.0;

    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    std::string leakage_power_unit;
    double capacitive_load_scale = 0.0;
    std::string capacitive_load_unit;

    double nom_process = 0.0;
    double nom_temperature = 0.0;
    double nom_voltage = 0.0;

    std::string default_operating_conditions;
    std::vector<OperatingConditions> operating_conditions;
    std::vector<std::pair<std::string, double>> voltage_map;

    std::optional<std::string> driver_model;
    std::optional<DriverWaveform> driver_waveform;

    Thresholds thresholds() const;
    double slew_derate() const { return slew_derate_from_library; }
    double nominal_voltage() const { return nom_voltage; }
    double nominal_temperature() const { return nom_temperature; }

    // Points of the input waveform for one slew (ns), interpolated in slew
    std::vector<WaveformPoint> driver_ramp(double slew) const;
};

LibraryHeader read_header(const LibertyFile& file);
LibraryHeader read_header_file(const std::string& path);

// Field groups for comparing headers
namespace header_fields {
constexpr unsigned thresholds = 1u << 0;
constexpr unsigned units = 1u << 1;
constexpr unsigned nom = 1u << 2;
constexpr unsigned operating_conditions = 1u << 3;
constexpr unsigned derate = 1u << 4;
constexpr unsigned driver = 1u << 5;
constexpr unsigned voltage_map = 1u << 6;
constexpr unsigned all = (1u << 7) - 1;
}  // namespace header_fields

struct HeaderDifference {
    std::string field;
    std::string first;
    std::string second;
};

std::vector<HeaderDifference> compare_headers(const LibraryHeader& first, const LibraryHeader& second,
                                              unsigned fields);

}  // namespace fsig
