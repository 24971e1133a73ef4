#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

namespace ilona {

using json = nlohmann::json;

double Table::operator()(double at) const {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t high = upper - x.begin(), low = high - 1;
    double share = (at - x[low]) / (x[high] - x[low]);
    return y[low] + share * (y[high] - y[low]);
}

double Table::slope(double at, double span) const {
    return ((*this)(at + span / 2) - (*this)(at - span / 2)) / span;
}

namespace {

// the window spans 4 or 5 oscillator cycles, 0.6 to 1 ns over the bands in use
constexpr double window_offset_limit_s = 0.5e-9;

class Reader {
public:
    explicit Reader(const json& root) : root_(root) {}

    bool has(const std::string& path) const {
        const json* here = &root_;
        std::stringstream parts(path);
        std::string key;
        while (std::getline(parts, key, '.')) {
            if (!here->is_object() || !here->contains(key))
                return false;
            here = &(*here)[key];
        }
        return true;
    }

    const json& node(const std::string& path) const {
        const json* here = &root_;
        std::stringstream parts(path);
        std::string key;
        while (std::getline(parts, key, '.')) {
            if (!here->is_object() || !here->contains(key))
                throw ParameterError("parameter file lacks " + path);
            here = &(*here)[key];
        }
        return *here;
    }

    std::string text(const std::string& path) const {
        const json& value = node(path);
        if (!value.is_string())
            throw ParameterError(path + " must be a string");
        return value.get<std::string>();
    }

    double number(const std::string& path) const { return finite(node(path), path); }

    double positive(const std::string& path) const {
        double value = number(path);
        if (value <= 0)
            throw ParameterError(path + " must be positive");
        return value;
    }

    std::vector<double> list(const std::string& path) const { return list(node(path), path); }

    std::vector<double> grid(const std::string& path) const {
        std::vector<double> values = list(path);
        if (values.size() < 2)
            throw ParameterError(path + " needs two points or more");
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
                throw ParameterError(path + " must rise strictly");
        return values;
    }

    Table table(const std::vector<double>& grid, const json& value, const std::string& path) const {
        std::vector<double> values = list(value, path);
        if (values.size() != grid.size())
            throw ParameterError(path + " has " + std::to_string(values.size()) + " points against a grid of " +
                                 std::to_string(grid.size()));
        return Table{grid, values};
    }

    Table table(const std::vector<double>& grid, const std::string& path) const {
        return table(grid, node(path), path);
    }

private:
    static double finite(const json& value, const std::string& path) {
        if (!value.is_number())
            throw ParameterError(path + " must be a number");
        double number = value.get<double>();
        if (!std::isfinite(number))
            throw ParameterError(path + " must be finite");
        return number;
    }

    static std::vector<double> list(const json& value, const std::string& path) {
        if (!value.is_array())
            throw ParameterError(path + " must be a list of numbers");
        std::vector<double> values;
        for (std::size_t i = 0; i < value.size(); ++i)
            values.push_back(finite(value[i], path + "[" + std::to_string(i) + "]"));
        return values;
    }

    const json& root_;
};

PumpSeed pump_seed(const Reader& reader, const std::vector<double>& grid, const std::string& name) {
    std::string path = "pump." + name;
    PumpSeed seed;
    seed.name = name;
    seed.seed = static_cast<int>(reader.number(path + ".seed"));
    seed.up = reader.table(grid, path + ".up_a");
    seed.down = reader.table(grid, path + ".down_a");
    return seed;
}

// true when every path is there, false when none is, and refused when only some are
bool all_or_none(const Reader& reader, const std::vector<std::string>& paths, const std::string& part) {
    std::size_t found = 0;
    for (const std::string& path : paths)
        found += reader.has(path);
    if (found != 0 && found != paths.size())
        for (const std::string& path : paths)
            if (!reader.has(path))
                throw ParameterError("parameter file lacks " + path + ", which " + part + " needs");
    return found == paths.size();
}

std::vector<int> band_numbers(const Reader& reader, std::size_t rows) {
    std::vector<int> numbers;
    if (!reader.has("oscillator.bands")) {
        if (rows != 16)
            throw ParameterError("oscillator.bands_hz must hold 16 rows, or name its bands in oscillator.bands");
        for (int band = 0; band < 16; ++band)
            numbers.push_back(band);
        return numbers;
    }
    for (double value : reader.list("oscillator.bands")) {
        if (value != std::floor(value) || value < 0 || value > 15)
            throw ParameterError("oscillator.bands must hold band numbers of 0 to 15");
        if (!numbers.empty() && value <= numbers.back())
            throw ParameterError("oscillator.bands must rise strictly");
        numbers.push_back(static_cast<int>(value));
    }
    if (numbers.empty() || numbers.size() != rows)
        throw ParameterError("oscillator.bands names " + std::to_string(numbers.size()) + " bands for " +
                             std::to_string(rows) + " rows of oscillator.bands_hz");
    return numbers;
}

void require_positive(const Table& table, const std::string& path) {
    for (double value : table.y)
        if (value <= 0)
            throw ParameterError(path + " must be positive everywhere");
}

}  // namespace

const PumpSeed& Parameters::seed(const std::string& name) const {
    if (name == "nominal")
        return pump.nominal;
    if (name == "worst")
        return pump.worst;
    if (name == "low")
        return pump.low;
    if (name == "high")
        return pump.high;
    throw ParameterError("no pump seed called " + name);
}

bool Parameters::has_band(int band) const { return band >= 0 && band < 16 && !oscillator.bands[band].x.empty(); }

std::vector<int> Parameters::bands_given() const {
    std::vector<int> bands;
    for (int band = 0; band < 16; ++band)
        if (has_band(band))
            bands.push_back(band);
    return bands;
}

Parameters parse_parameters(const std::string& text) {
    json root;
    try {
        root = json::parse(text);
    } catch (const json::parse_error& error) {
        throw ParameterError(std::string("parameter file is not JSON: ") + error.what());
    }
    Reader reader(root);
    Parameters p;

    p.generator = reader.text("generator");
    p.corner = reader.text("corner");
    p.vdd = reader.positive("vdd");
    p.temp = reader.number("temp");
    p.reference_hz = reader.positive("reference_hz");
    p.reset_s = reader.positive("detector.reset_s");

    // pump
    std::vector<double> pump_grid = reader.grid("pump.vctrl_v");
    p.pump.nominal.name = "nominal";
    p.pump.nominal.up = reader.table(pump_grid, "pump.up_a");
    p.pump.nominal.down = reader.table(pump_grid, "pump.down_a");
    p.pump.seeds = all_or_none(reader, {"pump.worst_seed", "pump.low_seed", "pump.high_seed"}, "the set of seeds");
    if (p.pump.seeds) {
        p.pump.worst = pump_seed(reader, pump_grid, "worst_seed");
        p.pump.low = pump_seed(reader, pump_grid, "low_seed");
        p.pump.high = pump_seed(reader, pump_grid, "high_seed");
    }
    p.pump.worst.name = "worst";
    p.pump.low.name = "low";
    p.pump.high.name = "high";
    std::vector<const PumpSeed*> seeds = {&p.pump.nominal};
    if (p.pump.seeds)
        seeds.insert(seeds.end(), {&p.pump.worst, &p.pump.low, &p.pump.high});
    for (const PumpSeed* seed : seeds)
        for (const Table* table : {&seed->up, &seed->down})
            for (double value : table->y)
                if (value < 0)
                    throw ParameterError("pump currents are given positive, " + seed->name + " has a negative one");
    p.pump.leak_a = reader.number("pump.leak_a");
    p.pump.share_c = reader.number("pump.share_c");
    p.start_up = all_or_none(reader, {"pump.enable_t_s", "pump.enable_share", "oscillator.start_s"}, "the start-up");
    if (p.start_up)
        p.pump.enable = reader.table(reader.grid("pump.enable_t_s"), "pump.enable_share");

    // filter
    p.filter.r1_ohm = reader.positive("filter.r1_ohm");
    p.filter.c1_f = reader.positive("filter.c1_f");
    p.filter.c2_f = reader.positive("filter.c2_f");
    p.filter.r3_ohm = reader.positive("filter.r3_ohm");
    p.filter.c3_f = reader.positive("filter.c3_f");
    p.filter.vpre_v = reader.positive("filter.vpre_v");
    p.filter.preset_ohm = reader.positive("filter.preset_ohm");

    // oscillator
    std::vector<double> band_grid = reader.grid("oscillator.vctrl_v");
    const json& rows = reader.node("oscillator.bands_hz");
    if (!rows.is_array())
        throw ParameterError("oscillator.bands_hz must be a list of rows");
    std::vector<int> numbers = band_numbers(reader, rows.size());
    for (std::size_t row = 0; row < numbers.size(); ++row) {
        std::string path = "oscillator.bands_hz[" + std::to_string(row) + "]";
        Table& band = p.oscillator.bands[numbers[row]];
        band = reader.table(band_grid, rows[row], path);
        require_positive(band, path);
    }
    if (p.start_up) {
        p.oscillator.start_s = reader.number("oscillator.start_s");
        if (p.oscillator.start_s < 0)
            throw ParameterError("oscillator.start_s must not be negative");
    }

    p.divider_delay_s = reader.number("divider.delay_s");
    if (p.divider_delay_s < 0)
        throw ParameterError("divider.delay_s must not be negative");

    // phase window
    p.window_given = all_or_none(reader, {"window.up_s", "window.down_s"}, "the phase window");
    if (p.window_given) {
        p.window.up_s = reader.number("window.up_s");
        p.window.down_s = reader.number("window.down_s");
        for (double value : {p.window.up_s, p.window.down_s})
            if (std::abs(value) > window_offset_limit_s)
                throw ParameterError("window.up_s and window.down_s are given in seconds and must lie within 0.5 ns");
    }

    // noise
    p.noise_given = reader.has("noise");
    if (p.noise_given) {
        std::vector<double> offsets = reader.grid("noise.offset_hz");
        if (offsets.front() <= 0)
            throw ParameterError("noise.offset_hz must be positive");
        p.noise.ring = reader.table(offsets, "noise.ring_dbc_hz");
        p.noise.converter = reader.table(offsets, "noise.converter_dbc_hz");
        p.noise.pump = reader.table(offsets, "noise.pump_a2_hz");
        p.noise.reference = reader.table(offsets, "noise.reference_dbc_hz");
        for (double value : p.noise.pump.y)
            if (value <= 0)
                throw ParameterError("noise.pump_a2_hz must be positive, because it is read in log-log");
        p.filter_noise_given = reader.has("noise.filter_v2_hz");
        if (p.filter_noise_given) {
            p.noise.filter = reader.table(offsets, "noise.filter_v2_hz");
            for (double value : p.noise.filter.y)
                if (value <= 0)
                    throw ParameterError("noise.filter_v2_hz must be positive, because it is read in log-log");
        }
    }

    return p;
}

Parameters load_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw ParameterError("can't read the parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_parameters(text.str());
}

}  // namespace ilona
