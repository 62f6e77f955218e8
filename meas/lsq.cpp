#include "lsq.hpp"

#include <algorithm>
#include <cmath>

namespace meas {

std::vector<double> solve(std::vector<std::vector<double>> m, std::vector<double> v,
                          const std::string& what, double rel_tol)
{
    const std::size_t n = v.size();
    double scale = 0;
    for (const auto& row : m)
        for (double x : row)
            scale = std::max(scale, std::fabs(x));
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < n; ++row)
            if (std::fabs(m[row][col]) > std::fabs(m[pivot][col]))
                pivot = row;
        if (!(std::fabs(m[pivot][col]) > rel_tol * scale))
            throw Error(what + ": singular system");
        std::swap(m[col], m[pivot]);
        std::swap(v[col], v[pivot]);
        for (std::size_t row = col + 1; row < n; ++row) {
            const double k = m[row][col] / m[col][col];
            for (std::size_t j = col; j < n; ++j)
                m[row][j] -= k * m[col][j];
            v[row] -= k * v[col];
        }
    }
    std::vector<double> x(n);
    for (std::size_t i = n; i-- > 0;) {
        double sum = v[i];
        for (std::size_t j = i + 1; j < n; ++j)
            sum -= m[i][j] * x[j];
        x[i] = sum / m[i][i];
    }
    return x;
}

// Normal equations, whose largest entry lies on the diagonal
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows,
                                  const std::vector<double>& targets, const std::string& what,
                                  double rel_tol)
{
    const std::size_t n = rows.front().size();
    if (rows.size() < n)
        throw Error(what + ": " + std::to_string(rows.size()) + " points for " + std::to_string(n) +
                    " unknowns");
    std::vector<std::vector<double>> m(n, std::vector<double>(n, 0));
    std::vector<double> v(n, 0);
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < n; ++i) {
            for (std::size_t j = 0; j < n; ++j)
                m[i][j] += rows[r][i] * rows[r][j];
            v[i] += rows[r][i] * targets[r];
        }
    return solve(m, v, what, rel_tol);
}

}  // namespace meas
