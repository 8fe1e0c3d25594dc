class TableLink:
    """A link with a known margin and supply current for every code."""

    def margin(self, codes):
        pulse = codes.pe_en * (8 * (codes.pe_i + 1) - abs(codes.pe_dur - 2))
        height = 20 + 10 * codes.swing + pulse
        width = 0.40 + codes.pe_en * (0.05 * codes.pe_i + 0.02 * (3 - abs(codes.pe_dur - 2)))
        return height, width

    def supply_current_ma(self, codes):
        return 2.3 + 0.5 * codes.swing + codes.pe_en * 1.5 * (1 + codes.pe_i) * (0.2 + 0.05 * codes.pe_dur)

    def energy_pj_per_bit(self, codes):
        return 1.8 * self.supply_current_ma(codes) * 0.5
