{# Periodic state of the half-circuit #}
{% macro state(tag, duty) %}
* periodic state at the {{ tag }} duty: high for duty * T behind r_high, then low behind r_low
let {{ tag }}_duty = {{ duty }}
let a12 = -1 / lh
let a21 = 1 / ch
let a22 = -1 / (rh * ch)
let a11 = -r_high / lh
let sigma = (a11 + a22) / 2
let disc = ((a11 - a22) / 2) ^ 2 + a12 * a21
{{- expm(tag ~ "h", tag ~ "_duty * period") }}
let a11 = -r_low / lh
let sigma = (a11 + a22) / 2
let disc = ((a11 - a22) / 2) ^ 2 + a12 * a21
{{- expm(tag ~ "l", "(1 - " ~ tag ~ "_duty) * period") }}
* steady states of the high and the low phase
let sh1 = pvdd_volts / 2 / (rh + r_high)
let sh2 = sh1 * rh
let sl1 = -pvdd_volts / 2 / (rh + r_low)
let sl2 = sl1 * rh
* right side sl + El ((I - Eh) sh - sl)
let q1 = sh1 - {{ tag }}h11 * sh1 - {{ tag }}h12 * sh2 - sl1
let q2 = sh2 - {{ tag }}h21 * sh1 - {{ tag }}h22 * sh2 - sl2
let b1 = sl1 + {{ tag }}l11 * q1 + {{ tag }}l12 * q2
let b2 = sl2 + {{ tag }}l21 * q1 + {{ tag }}l22 * q2
* solve (I - El Eh) x = b for the state at the rising edge
let m11 = {{ tag }}l11 * {{ tag }}h11 + {{ tag }}l12 * {{ tag }}h21
let m12 = {{ tag }}l11 * {{ tag }}h12 + {{ tag }}l12 * {{ tag }}h22
let m21 = {{ tag }}l21 * {{ tag }}h11 + {{ tag }}l22 * {{ tag }}h21
let m22 = {{ tag }}l21 * {{ tag }}h12 + {{ tag }}l22 * {{ tag }}h22
let det = (1 - m11) * (1 - m22) - m12 * m21
let {{ tag }}_i_rise = ((1 - m22) * b1 + m12 * b2) / det
let {{ tag }}_v_rise = (m21 * b1 + (1 - m11) * b2) / det
* carry it through the high phase to the falling edge
let {{ tag }}_i_fall = sh1 + {{ tag }}h11 * ({{ tag }}_i_rise - sh1) + {{ tag }}h12 * ({{ tag }}_v_rise - sh2)
let {{ tag }}_v_fall = sh2 + {{ tag }}h21 * ({{ tag }}_i_rise - sh1) + {{ tag }}h22 * ({{ tag }}_v_rise - sh2)
set {{ tag }}_i_rise = "$&{{ tag }}_i_rise"
set {{ tag }}_i_fall = "$&{{ tag }}_i_fall"
set {{ tag }}_v_rise = "$&{{ tag }}_v_rise"
set {{ tag }}_v_fall = "$&{{ tag }}_v_fall"
let {{ tag }}_rise_ma = {{ tag }}_i_rise * 1000
let {{ tag }}_fall_ma = {{ tag }}_i_fall * 1000
echo "{{ tag }}_i_rise_ma = $&{{ tag }}_rise_ma"
echo "{{ tag }}_i_fall_ma = $&{{ tag }}_fall_ma"
{%- endmacro %}
