.. written by lofts.netlist from {{ source }}; do not edit

.. list-table::
   :header-rows: 1
   :widths: 8 7 8 8 7 10 8 8 8 28

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - W per unit (um)
     - L (um)
     - Fingers
     - Units
     - Role
{% for connection, device in devices %}
   * - {{ connection.name }}
     - {{ connection.type }}
     - {{ connection.drain }}
     - {{ connection.gate }}
     - {{ connection.source }}
     - {{ (device.w * device.nf) | number }}
     - {{ device.l | number }}
     - {{ device.nf }}
     - {{ device.units }}
     - {{ connection.role }}
{% endfor %}
