# The starting grids of the cell table, standing in until make grids writes this file.
namespace eval char {
    variable grids [dict create \
        imvt_f__inv_1 {slews {0.01 0.04 0.1 0.4 1.5} loads {0.0005 0.0025 0.01 0.03 0.08}} \
        imvt_m__inv_1 {slews {0.01 0.04 0.1 0.4 1.5} loads {0.0005 0.0025 0.01 0.03 0.08}} \
        imvt_s__inv_1 {slews {0.01 0.04 0.1 0.4 1.5} loads {0.0005 0.0025 0.01 0.03 0.08}} \
    ]
}
