{% extends "dead.sp.j2" %}
{% block title %}duty: input-to-output delays of one leg and its duty error, duty from the parameter duty{% endblock %}
{% block duty_source %}
* duty, from the parameter that signoff sets
vduty duty_level 0 {duty}
{% endblock %}
