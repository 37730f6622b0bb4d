.subckt {{ name }} inp inn ip in qp qn
{% for line in lines %}
{{ line }}
{% endfor %}
.ends {{ name }}
